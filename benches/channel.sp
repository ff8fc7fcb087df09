ONDRA channel: five reads with the sequencer on transistors

.include spice/ondra_channel.spice
.include benches/wells.sp

* supplies
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 1
vddpix vddpix_src 0 {vddpix}
rddpix vddpix_src vddpix 1
vbench vbench 0 {vdd}
vneg vneg 0 -0.8
rpw vneg pw 1k

* channel, photodiode and ADC load
* The photodiode is 10 fF of MIM and its photocurrent. Its dark current belongs to
* the sensor and is left out, because the kit's photodiode junction leaks about
* 100 pA at 125 C and would move the column by 10 mV/us during a read.
xch vdda vddd vddpix 0 pw rs rst az pd col out ondra_channel
xwells pw vdda 0 ondra_wells
xpd_cap pd 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* sequencer
xseq clk rst_n start 0 rs rst az shr shs busy vddd 0 ondra_seq

* bench clock, 5 MHz, rising edges at multiples of 200 ns
* The gate stops the clock for 2 us after SHS of the 80 mV read, so AZ stays
* open and the output has time to reach its final value.
vclock clock_src 0 pulse(0 {vdd} 0 2n 2n 98n 200n)
venable enable_src 0 pwl(0 {vdd} 18.15u {vdd} 18.152u 0 20.15u 0 20.152u {vdd})
rclock clock_src clock_in 1k
renable enable_src enable_in 1k
xclock_gate clock_in enable_in 0 0 vbench vbench clk sky130_fd_sc_hd__and2_1

* reset and start, one start a row
vrst_n rst_n_src 0 pwl(0 0 0.9u 0 0.905u {vdd})
rrst_n rst_n_src rst_n 1k
vstart start_src 0 pwl(0 0
+ 1.9u 0 1.905u {vdd} 2.1u {vdd} 2.105u 0
+ 7.9u 0 7.905u {vdd} 8.1u {vdd} 8.105u 0
+ 13.9u 0 13.905u {vdd} 14.1u {vdd} 14.105u 0
+ 21.9u 0 21.905u {vdd} 22.1u {vdd} 22.105u 0
+ 27.9u 0 27.905u {vdd} 28.1u {vdd} 28.105u 0)
rstart start_src start 1k

* photocurrent, 2.6 to 2.8 us into each row
* Rows start at 2, 8, 14, 22 and 28 us. The third read is sized for at least 80 mV on the
* column at slow_cold, where the photodiode node carries the most capacitance.
iph pd 0 pwl(0 0
+ 4.6u 0 4.61u 1.2n 4.8u 1.2n 4.81u 0
+ 10.6u 0 10.61u 4.7n 10.8u 4.7n 10.81u 0
+ 16.6u 0 16.61u 11.5n 16.8u 11.5n 16.81u 0
+ 30.6u 0 30.61u 4.7n 30.8u 4.7n 30.81u 0)

* over-range read in the fourth row
* A bench resistor of 10 kOhm pulls the photodiode to ground from 2.6 us into the
* row until its end, as a saturated pixel does.
vover over 0 pwl(0 0 24.6u 0 24.61u 1 26.8u 1 26.81u 0)
bover pd 0 i = v(pd) * v(over) / 10k

* Truncation-error control at its tightest. With the default, ngspice stepped across a falling
* clock edge at fast_hot, and the AZ flip-flop took its D input there, half a period early.
.option trtol=1

.control
save v(out) v(col) v(pd) v(shr) v(shs) v(az) v(pw) v(xch.xamp.gate) v(vdda) v(vddd) v(vddpix) i(vdda) i(vddd) i(vddpix)
tran 5n 34u

* samples on the falling edges of SHR and SHS
let reads = 5
let read = 1
let largest_mv = 0
while read le reads
  meas tran t_shr when v(shr)=0.9 fall=$&read
  meas tran t_shs when v(shs)=0.9 fall=$&read
  meas tran t_close when v(az)=0.9 rise=1 td=$&t_shs
  let close_gap = t_close - t_shs
  let expected_gap = 0.2e-6
  if read eq 3
    let expected_gap = 2.2e-6
  end
  if abs(close_gap - expected_gap) gt 20e-9
    echo "error: AZ closed $&close_gap s after SHS in read $&read, so the sequencer ran wrong"
    quit 1
  end
  meas tran out_shr find v(out) at=$&t_shr
  meas tran out_shs find v(out) at=$&t_shs
  meas tran col_shr find v(col) at=$&t_shr
  meas tran col_shs find v(col) at=$&t_shs
  let swing = col_shr - col_shs
  let gain = (out_shs - out_shr) / swing
  let swing_mv = swing * 1e3
  echo "swing_mv = $&swing_mv"
  if read ne 4
    echo "gain = $&gain"
    let largest_mv = max(largest_mv, swing_mv)
  end
  if read eq 1
    echo "col_reset_v = $&col_shr"

    * AZ kick: output step from its rest level 50 ns before AZ opens to SHR, less what the
    * column moved in that time
    let t_rest = t_shr - 0.45e-6
    meas tran out_rest find v(out) at=$&t_rest
    meas tran col_rest find v(col) at=$&t_rest
    let kick_mv = abs((out_shr - out_rest) + 4 * (col_shr - col_rest)) * 1e3
    echo "kick_mv = $&kick_mv"
  end
  if read eq 3
    let out_step_shr = out_shr
  end
  let read = read + 1
end

if largest_mv lt 80
  echo "error: the largest normal read is $&largest_mv mV on the column, under the 80 mV that the gain row covers"
  quit 1
end

* settling of the 80 mV read, band 0.1 % of its output step
meas tran t_amplify when v(az)=0.9 fall=3
meas tran out_final find v(out) at=20.1u
meas tran az_final find v(az) at=20.1u
if az_final gt 0.9
  echo "error: AZ is closed at the final-value time, so settle_us is not measured"
  quit 1
end
let band = 1e-3 * abs(out_final - out_step_shr)
let settle_error = abs(v(out) - out_final)
meas tran t_settled when settle_error=$&band cross=last from=$&t_amplify to=20.1u
let settle_us = (t_settled - t_amplify) * 1e6
echo "settle_us = $&settle_us"

* power over the second row, from VDDA, VDDPIX and the sequencer's VDDD
let supply_power = -(v(vdda)*i(vdda) + v(vddd)*i(vddd) + v(vddpix)*i(vddpix))
meas tran power_w avg supply_power from=8u to=13u
let power_uw = power_w * 1e6
echo "power_uw = $&power_uw"

* gate stress of M1, whole run
let gate_bulk = v(xch.xamp.gate) - v(pw)
meas tran vgb_max max gate_bulk from=0.2u to=34u
meas tran vg_min min v(xch.xamp.gate) from=0.2u to=34u
echo "vgb_max_v = $&vgb_max"
echo "vg_min_v = $&vg_min"
.endc

.end
