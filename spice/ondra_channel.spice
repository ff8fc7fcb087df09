* ONDRA column channel: pixel, column line, amplifier, bias and level shifters

.subckt ondra_channel VDDA VDDD VDDPIX VSS PW RS RST AZ PD COL OUT

* bias and column amplifier
xbias VDDA VSS vbp vcp ibn vbnc vcnc ondra_bias
xamp COL OUT azh vbp vcp ibn PW VDDA VSS ondra_amp

* pixel and column line
xpix VDDPIX rst_n rs_n PD COL VSS ondra_pixel
xload COL vbnc vcnc VSS ondra_colload
xclamp COL VDDA VDDPIX VSS ondra_clamp

* row controls to the pixel rail
* All three shifters power up with OUT_N high. AZ takes the inverted az, so it
* comes up closed while RS and RST come up off.
xazinv AZ VSS VSS VDDD VDDD az_n sky130_fd_sc_hd__inv_1
xshift_rs RS rs_h rs_n VDDA VDDPIX VSS ondra_lshift
xshift_rst RST rst_h rst_n VDDA VDDPIX VSS ondra_lshift
xshift_az az_n az_h azh VDDA VDDPIX VSS ondra_lshift

* estimated wire loads
* The column line stands for a 2 mm column of pixels, 1.5 pF with its pixel
* junctions (estimate). Row lines and the AZ gate line are estimates too.
ccol COL VSS 1.5p
crs rs_n VSS 0.5p
crst rst_n VSS 0.5p
cazh azh VSS 20f
cout OUT VSS 50f
cbias_p vbp VSS 50f
cbias_c vcp VSS 50f
cbias_n vbnc VSS 100f
cbias_nc vcnc VSS 100f

.ends ondra_channel
