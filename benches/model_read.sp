ONDRA transistor reads near 0, 10, 40 and 80 mV for the model, column from a source, AZ through a level shifter

* supplies
vdda vdda 0 {vdd}
vddpix vddpix 0 {vddpix}
vneg vneg 0 -0.8
rpw vneg pw 1k

* bias, amplifier and well junctions
xbias vdda 0 vbp vcp ibn vbnc vcnc ondra_bias
xamp col out azh vbp vcp ibn pw vdda 0 ondra_amp
xwells pw vdda 0 ondra_wells

* column from a source through the pixel follower's output resistance, 1.5 pF of line
* A row every 6 us: AZ opens 2 us in, the signal ramps down in 200 ns from 2.6 us, SHS at 4 us.
* The first row carries no signal, so its SHS-to-SHR difference is the kick's residue alone.
vcol colsrc 0 pwl(0 1.5
+ 8.6u 1.5 8.8u 1.49 11.5u 1.49 11.7u 1.5
+ 14.6u 1.5 14.8u 1.46 17.5u 1.46 17.7u 1.5
+ 20.6u 1.5 20.8u 1.42 23.5u 1.42)
rcol colsrc col 20k
ccol col 0 1.5p

* column ADC load, 2 pF
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* AZ from the sequencer's rail through a level shifter, as in the channel
* The shifter's input is the inverted az, so AZ is open while az_n is high.
vaz az_src 0 pwl(0 0 2u 0 2.002u {vdd} 4.2u {vdd} 4.202u 0
+ 8u 0 8.002u {vdd} 10.2u {vdd} 10.202u 0
+ 14u 0 14.002u {vdd} 16.2u {vdd} 16.202u 0
+ 20u 0 20.002u {vdd} 22.2u {vdd} 22.202u 0)
raz az_src az_n 1k
xshift az_n az_h azh vdda vddpix 0 ondra_lshift
cazh azh 0 20f

.control
set wr_vecnames
set wr_singlescale
save v(out) v(col) v(azh) v(vcp) v(vbp)
tran 5n 23u
wrdata model_read_waves.txt v(out) v(col) v(azh)

* AZ opens at row start + 2 us (az_n edge), SHR 0.4 us later, SHS at + 2.0 us
let shr_delay_s = 0.4e-6
let shs_delay_s = 2.0e-6
echo "shr_delay_s = $&shr_delay_s"
echo "shs_delay_s = $&shs_delay_s"
* the bias lines' answer to the kick, largest change from the rest level up to SHR
meas tran vcp_rest find v(vcp) at=1.95u
meas tran vbp_rest find v(vbp) at=1.95u
meas tran vcp_low min v(vcp) from=2u to=2.4u
meas tran vcp_high max v(vcp) from=2u to=2.4u
meas tran vbp_low min v(vbp) from=2u to=2.4u
meas tran vbp_high max v(vbp) from=2u to=2.4u
let vcp_kick_uv = 1e6*max(abs(vcp_high - vcp_rest), abs(vcp_low - vcp_rest))
let vbp_kick_uv = 1e6*max(abs(vbp_high - vbp_rest), abs(vbp_low - vbp_rest))
echo "vcp_kick_uv = $&vcp_kick_uv"
echo "vbp_kick_uv = $&vbp_kick_uv"

foreach start 0 6u 12u 18u
  let t_edge = $start + 2e-6
  let t_rest = t_edge - 0.05e-6
  let t_shr = t_edge + shr_delay_s
  let t_shs = t_edge + shs_delay_s
  meas tran out_rest find v(out) at=$&t_rest
  meas tran out_shr find v(out) at=$&t_shr
  meas tran out_shs find v(out) at=$&t_shs
  meas tran col_rest find v(col) at=$&t_rest
  meas tran col_shr find v(col) at=$&t_shr
  meas tran col_shs find v(col) at=$&t_shs

  * differences taken here, at full precision: the kick at SHR, OUT from SHR to SHS, the
  * column's step from rest to SHS and its change from SHR to SHS
  let kick = out_shr - out_rest
  let out_change = out_shs - out_shr
  let col_step = col_rest - col_shs
  let col_change = col_shr - col_shs
  echo "read $&t_edge $&out_rest $&kick $&out_change $&col_step $&col_change"
end
.endc

.end
