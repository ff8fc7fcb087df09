ONDRA amplifier reads near 10 and 80 mV, column from a source, AZ through a level shifter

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
* Each signal ramps down in 200 ns, as the photocurrent pulse of the channel bench does.
* The rows start at 0 and 6 us, AZ opens 2 us into each row and SHS samples at 4 us.
vcol colsrc 0 pwl(0 1.5 2.6u 1.5 2.8u 1.49 5.5u 1.49 5.7u 1.5
+ 8.6u 1.5 8.8u 1.42 11.5u 1.42)
rcol colsrc col 20k
ccol col 0 1.5p

* column ADC load, 2 pF
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* AZ from the sequencer's rail through a level shifter, as in the channel
* The shifter's input is the inverted az, so AZ is open while az_n is high. After the 80 mV
* read AZ stays open 2 us past SHS, as the channel's clock stop holds it, for the final value.
vaz az_src 0 pwl(0 0 2u 0 2.002u {vdd} 4.2u {vdd} 4.202u 0
+ 8u 0 8.002u {vdd} 12u {vdd} 12.002u 0)
raz az_src az_n 1k
xshift az_n az_h azh vdda vddpix 0 ondra_lshift
cazh azh 0 20f

* AC test current into OUT, for gm1 at the reset operating point
iprobe 0 out dc 0 ac 0

.control
save v(out) v(col) v(azh)
tran 5n 12u

* SHR at tA + 0.4 us, SHS at tA + 2.0 us
let first = 1
foreach start 0 6u
  let t_open = $start + 2e-6
  let t_rest = t_open - 0.05e-6
  let t_shr = t_open + 0.4e-6
  let t_shs = t_open + 2.0e-6
  meas tran out_rest find v(out) at=$&t_rest
  meas tran out_shr find v(out) at=$&t_shr
  meas tran out_shs find v(out) at=$&t_shs
  meas tran col_rest find v(col) at=$&t_rest
  meas tran col_shr find v(col) at=$&t_shr
  meas tran col_shs find v(col) at=$&t_shs
  let swing_mv = (col_shr - col_shs) * 1e3
  let gain = (out_shs - out_shr) / (col_shr - col_shs)
  let kick_mv = ((out_shr - out_rest) + 4 * (col_shr - col_rest)) * 1e3
  echo "swing_mv = $&swing_mv"
  echo "gain = $&gain"
  echo "kick_mv = $&kick_mv"
  if first
    echo "small_gain = $&gain"
  else
    echo "large_gain = $&gain"
  end
  let first = 0
end

* settling of the 80 mV read from tA, band 0.1 % of its output step
meas tran out_final find v(out) at=11.99u
let band = 1e-3 * abs(out_final - out_shr)
let settle_error = abs(v(out) - out_final)
meas tran t_settled when settle_error=$&band cross=last from=8u to=11.99u
let settle_us = (t_settled - 8e-6) * 1e6
echo "settle_us = $&settle_us"

* gm1 at the reset point: with AZ closed the amplifier is a diode from OUT to VSS, so
* the low-frequency admittance at OUT is gm1 (its output conductance adds under 0.1 %)
op
alter iprobe ac = 1
ac lin 1 1k 1k
let gm1_us = 1e6 * real(1 / v(out))
echo "gm1_us = $&gm1_us"
.endc

.end
