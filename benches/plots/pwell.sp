ONDRA datasheet p-well to output transfer in the amplify configuration, p-well at -0.8 V and at 0 V

* corner and cells from the sign-off run, written into the run folder
.include header.spice
.include cells.spice
.include benches/wells.sp

* supplies
vdda vdda 0 {vdd}
vpix vddpix 0 {vddpix}

* bias and amplifier
xbias vdda 0 vbp vcp ibn vbnc vcnc ondra_bias
xamp in out azh vbp vcp ibn pw vdda 0 ondra_amp

* p-well from the negative rail, well junctions of the drawn deep n-well
vneg vneg 0 dc -0.8 ac 1
rneg vneg pw 1k
xwells pw vdda 0 ondra_wells

* column line, 1.5 pF estimated, driven by the pixel follower's 20 kOhm
vcol colsrc 0 1.5
rcol colsrc in 20k
xccol in 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24

* column ADC load, 2 pF
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* AZ open
vaz azsrc 0 0
raz azsrc azh 10k

* DC aids for the gate, which floats with AZ open
* The noiseless 1 TOhm resistor is the stated aid. The 1 GH inductor beside it pins the gate to
* OUT at DC, because junction leakage through 1 TOhm would move the operating point at 125 C.
* With the gate's capacitance it resonates near 5 Hz, so the sweep starts at 100 Hz.
raid xamp.gate out 1e12 noisy=0
lservo xamp.gate out 1e9

.control
set wr_vecnames
set wr_singlescale
save out pw

* p-well at -0.8 V
op
echo "bias rest_v = $&v(out)"
ac dec 20 100 100meg
let transfer = mag(v(out))
wrdata pwell_bias.txt transfer

* p-well at 0 V
alter vneg dc = 0
op
echo "zero rest_v = $&v(out)"
ac dec 20 100 100meg
let transfer = mag(v(out))
wrdata pwell_zero.txt transfer
.endc

.end
