ONDRA datasheet reads from 0 to 100 mV, amplifier with its bias, column from a source, AZ through a level shifter

* corner and cells from the sign-off run, written into the run folder
.include header.spice
.include cells.spice
.include benches/wells.sp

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
* Seven rows of 7 us with swings of 0, 10, 20, 40, 60, 80 and 100 mV. Each signal ramps
* down in 200 ns from 2.6 us into its row, and the column returns at 6.6 us, after AZ has closed.
vcol colsrc 0 pwl(0 1.5
+ 2.6u 1.5 2.8u 1.5 6.6u 1.5 6.8u 1.5
+ 9.6u 1.5 9.8u 1.49 13.6u 1.49 13.8u 1.5
+ 16.6u 1.5 16.8u 1.48 20.6u 1.48 20.8u 1.5
+ 23.6u 1.5 23.8u 1.46 27.6u 1.46 27.8u 1.5
+ 30.6u 1.5 30.8u 1.44 34.6u 1.44 34.8u 1.5
+ 37.6u 1.5 37.8u 1.42 41.6u 1.42 41.8u 1.5
+ 44.6u 1.5 44.8u 1.40 48.6u 1.40 48.8u 1.5)
rcol colsrc col 20k
ccol col 0 1.5p

* column ADC load, 2 pF
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* AZ from the sequencer's rail through a level shifter, as in the channel
* AZ opens 2 us into each row and stays open to 6.2 us, so the output has 4 us to reach
* its final value for the settling record. SHS at 4 us is the same as in a normal row.
vaz az_src 0 pwl(0 0
+ 2u 0 2.002u {vdd} 6.2u {vdd} 6.202u 0
+ 9u 0 9.002u {vdd} 13.2u {vdd} 13.202u 0
+ 16u 0 16.002u {vdd} 20.2u {vdd} 20.202u 0
+ 23u 0 23.002u {vdd} 27.2u {vdd} 27.202u 0
+ 30u 0 30.002u {vdd} 34.2u {vdd} 34.202u 0
+ 37u 0 37.002u {vdd} 41.2u {vdd} 41.202u 0
+ 44u 0 44.002u {vdd} 48.2u {vdd} 48.202u 0)
raz az_src az_n 1k
xshift az_n az_h azh vdda vddpix 0 ondra_lshift
cazh azh 0 20f

.control
set wr_vecnames
set wr_singlescale
save v(out) v(col) v(azh) v(az_n)
tran 5n 49u

* SHR at tA + 0.4 us, SHS at tA + 2.0 us, final value at tA + 4.0 us
let row = 0
foreach start 0 7u 14u 21u 28u 35u 42u
  let t_open = $start + 2e-6
  let t_shr = t_open + 0.4e-6
  let t_shs = t_open + 2.0e-6
  let t_final = t_open + 4.0e-6
  meas tran out_shr find v(out) at=$&t_shr
  meas tran out_shs find v(out) at=$&t_shs
  meas tran out_final find v(out) at=$&t_final
  meas tran col_shr find v(col) at=$&t_shr
  meas tran col_shs find v(col) at=$&t_shs
  let swing_mv = (col_shr - col_shs) * 1e3
  let step_mv = (out_shs - out_shr) * 1e3
  let final_mv = (out_final - out_shr) * 1e3
  echo "row $&row swing_mv = $&swing_mv"
  echo "row $&row step_mv = $&step_mv"
  echo "row $&row final_step_mv = $&final_mv"
  echo "row $&row t_open = $&t_open"
  let row = row + 1
end

* settling of the 80 mV row, band 0.1 % of its output step around the final value
meas tran t_amplify when v(az_n)=0.9 rise=6
meas tran out_shr find v(out) at=37.4u
meas tran out_final find v(out) at=41u
let band = 1e-3 * abs(out_final - out_shr)
let settle_error = abs(v(out) - out_final)
meas tran t_settled when settle_error=$&band cross=last from=$&t_amplify to=41u
let settle_us = (t_settled - t_amplify) * 1e6
echo "settle_amplify_s = $&t_amplify"
echo "settle_final_v = $&out_final"
echo "settle_band_v = $&band"
echo "settle_us = $&settle_us"

linearize v(out) v(col) v(azh)
wrdata read_wave.txt v(out) v(col) v(azh)
.endc

.end
