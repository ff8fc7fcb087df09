ONDRA channel reading a 50 us exposure of steady light, row held after SHR

.include spice/ondra_channel.spice
.include benches/wells.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddpix vddpix 0 {vddpix}
vneg vneg 0 -0.8
rpw vneg pw 1k

* row controls as the sequencer gives them with hold asserted
* RST ends at 2 us and SHS samples 50 us later, so the exposure is 50 us.
* Longer exposures work at 27 C, but at 125 C the junction leakage on the open gate
* node of M1 moves the output by about 32 mV per ms (1.6 mV in 50 us at fast_hot), so
* 50 us is the longest exposure that keeps that error within 0.5 % of an 80 mV read.
vrs rs_src 0 pwl(0 0 1u 0 1.002u {vdd} 52.6u {vdd} 52.602u 0)
vrst rst_src 0 pwl(0 0 1u 0 1.002u {vdd} 2u {vdd} 2.002u 0)
vaz az_src 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 52.2u 0 52.202u {vdd})
rrs rs_src rs 1k
rrst rst_src rst 1k
raz az_src az 1k
xch vdda vddd vddpix 0 pw rs rst az pd col out ondra_channel
xwells pw vdda 0 ondra_wells

* photodiode under steady light, and the ADC load
* The photodiode is 10 fF and its photocurrent, which starts with the reset. Its dark
* current belongs to the sensor and is left out. The kit's photodiode junction leaks
* so much at 125 C that it alone filled the 80 mV range in well under 1 ms.
* 20 pA on about 18 fF moves the photodiode by about 55 mV in 50 us.
xpd_cap pd 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
iph pd 0 pwl(0 0 1u 0 1.01u 20p)

.control
save v(out) v(col) v(pd)
tran 10n 53u 0 0.2u

meas tran out_shr find v(out) at=3.4u
meas tran out_shs find v(out) at=52u
meas tran col_shr find v(col) at=3.4u
meas tran col_shs find v(col) at=52u
let swing_mv = (col_shr - col_shs) * 1e3
let gain = (out_shs - out_shr) / (col_shr - col_shs)
echo "swing_mv = $&swing_mv"
echo "gain = $&gain"
.endc

.end
