ONDRA channel power-up: both supplies ramped in 10 us, in both orders, then one dark read

.include spice/ondra_channel.spice
.include benches/wells.sp

* supply order, 0 for VDDA first, 1 for VDDPIX first
.param order=0
.param vdda_start={1u + 10u*order}
.param vddpix_start={11u - 10u*order}

* supplies, each ramped from 0 in 10 us, VNEG present from the start
vdda vdda_src 0 pwl(0 0 {vdda_start} 0 {vdda_start + 10u} {vdd})
rdda vdda_src vdda 1
vddd vddd_src 0 pwl(0 0 {vdda_start} 0 {vdda_start + 10u} {vdd})
rddd vddd_src vddd 1
vddpix vddpix_src 0 pwl(0 0 {vddpix_start} 0 {vddpix_start + 10u} {vddpix})
rddpix vddpix_src vddpix 1
vbench vbench 0 pwl(0 0 {vdda_start} 0 {vdda_start + 10u} {vdd})
vneg vneg 0 -0.8
rpw vneg pw 1k

* channel, photodiode and ADC load, no photocurrent and no dark current
xch vdda vddd vddpix 0 pw rs rst az pd col out ondra_channel
xwells pw vdda 0 ondra_wells
xpd_cap pd 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* sequencer held in reset with its clock stopped until 22 us
xseq clk rst_n start 0 rs rst az shr shs busy vddd 0 ondra_seq
vclock clock_src 0 pulse(0 {vdd} 22u 2n 2n 98n 200n)
rclock clock_src clock_in 1k
xclock_buffer clock_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vrst_n rst_n_src 0 pwl(0 0 22.9u 0 22.905u {vdd})
rrst_n rst_n_src rst_n 1k
vstart start_src 0 pwl(0 0 23.9u 0 23.905u {vdd} 24.1u {vdd} 24.105u 0)
rstart start_src start 1k

* tightest truncation-error control, as in the channel bench
.option trtol=1

.control
save v(out) v(vdda) v(xch.vbp) v(xch.vbnc) v(xch.xamp.gate) v(pw) v(az)
let pass = 0
while pass lt 2
  if pass eq 1
    alterparam order=1
    reset
  end
  tran 5n 29.5u

  * bias settled: VDDA - VBP and VBNC within 2 % of their final values
  let vdda_final = v(vdda)[length(v(vdda)) - 1]
  let vdda_level = 0.9 * vdda_final
  meas tran t_vdda when v(vdda)=$&vdda_level rise=1
  let gate_drive = v(vdda) - v(xch.vbp)
  * final values at the end of the run, after the read
  let drive_final = gate_drive[length(gate_drive) - 1]
  let vbnc_final = v(xch.vbnc)[length(v(xch.vbnc)) - 1]
  let drive_error = abs(gate_drive - drive_final) / drive_final
  let vbnc_error = abs(v(xch.vbnc) - vbnc_final) / vbnc_final
  * Both errors start at 100 % with the supplies at zero, so each has a last crossing.
  meas tran t_drive when drive_error=0.02 cross=last
  meas tran t_vbnc when vbnc_error=0.02 cross=last
  let t_settled = t_drive
  if t_vbnc gt t_drive
    let t_settled = t_vbnc
  end
  let start_us = (t_settled - t_vdda) * 1e6
  if start_us lt 0
    let start_us = 0
  end
  echo "start_us = $&start_us"

  * quiet microseconds, held in reset and then amplifying after AZ opens
  meas tran reset_peak pp v(out) from=21.5u to=22.5u
  meas tran t_amplify when v(az)=0.9 fall=1
  meas tran t_close when v(az)=0.9 rise=1 td=$&t_amplify
  let open_us = (t_close - t_amplify) * 1e6
  if abs(open_us - 2.2) gt 0.02
    echo "error: AZ was open for $&open_us us instead of 2.2, so the sequencer ran wrong"
    quit 1
  end
  let quiet_start = t_amplify + 0.6e-6
  let quiet_end = t_amplify + 1.6e-6
  meas tran amplify_peak pp v(out) from=$&quiet_start to=$&quiet_end
  let ring_mv = reset_peak * 1e3
  echo "ring_mv = $&ring_mv"
  let ring_mv = amplify_peak * 1e3
  echo "ring_mv = $&ring_mv"

  * gate stress of M1 through the ramp
  let gate_bulk = v(xch.xamp.gate) - v(pw)
  meas tran vgb_max max gate_bulk from=0 to=29.5u
  echo "vgb_max_v = $&vgb_max"
  let pass = pass + 1
end
.endc

.end
