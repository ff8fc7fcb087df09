ONDRA channel offset after CDS: one dark read with edges from bench sources

.include spice/ondra_channel.spice
.include benches/wells.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddpix vddpix 0 {vddpix}
vneg vneg 0 -0.8
rpw vneg pw 1k

* row controls at the sequencer's times, row start at 1 us
vrs rs_src 0 pwl(0 0 1u 0 1.002u {vdd} 5.6u {vdd} 5.602u 0)
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0)
vaz az_src 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 5.2u 0 5.202u {vdd})
rrs rs_src rs 1k
rrst rst_src rst 1k
raz az_src az 1k
xch vdda vddd vddpix 0 pw rs rst az pd col out ondra_channel
xwells pw vdda 0 ondra_wells

* photodiode and ADC load, no photocurrent
xpd_cap pd 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

.control
save v(out) v(col)
tran 5n 6u

* SHR at tA + 0.4 us, SHS at tA + 2.0 us, referred to the input by the gain of 4
meas tran out_shr find v(out) at=3.4u
meas tran out_shs find v(out) at=5.0u
let input_mv = (out_shs - out_shr) / 4 * 1e3
echo "input_mv = $&input_mv"
.endc

.end
