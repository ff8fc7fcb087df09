ONDRA datasheet noise of the channel in the amplify configuration, per-device spectra for the plot script

* corner and cells from the sign-off run, written into the run folder
.include header.spice
.include cells.spice
.include spice/ondra_channel.spice
.include benches/wells.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddpix vddpix 0 {vddpix}
vneg vneg 0 -0.8
rpw vneg pw 1k

* amplify configuration: RS on, RST off, AZ open
vrs rs_src 0 {vdd}
rrs rs_src rs 1k
vrst rst_src 0 0
rrst rst_src rst 1k
vaz az_src 0 0
raz az_src az 1k
xch vdda vddd vddpix 0 pw rs rst az pd col out ondra_channel
xwells pw vdda 0 ondra_wells

* photodiode and ADC load, as in the channel bench
xpd_cap pd 0 sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1
xadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* DC aids
* The gate of M1 and the photodiode float in the amplify phase. Noiseless 1 TOhm
* resistors set their operating points, at the rest level and at VDDPIX. At 125 C the
* junction leakage on the gate is too much for 1 TOhm, so a 1 GH inductor holds the
* gate at the output too. It is open above a few hertz, far below the CDS band.
raid_gate xch.xamp.gate out 1e12 noisy=0
laid_gate xch.xamp.gate out 1g
raid_pd pd vddpix 1e12 noisy=0

* signal for the closed-loop gain, photocurrent into the photodiode
iph pd 0 dc 0 ac 1n

* Devices whose noise entry may be negative or NaN, with the reason, one a line:
* noise-allow m.xch.xshift_ fully-on nfet_g5v0d10v5 pull-downs of the level shifters, which the kit gives negative thermal noise; they reach the signal only through gate overlap of the pixel and AZ switches

.control
set wr_vecnames
set wr_singlescale
ac dec 10 1k 10meg
let closed_loop_gain = mag(v(out)) / mag(v(col))
wrdata noise_gain.txt closed_loop_gain

set sqrnoise
noise v(out) iph dec 20 1 1g 1
setplot noise1
wrdata noise_contributions.txt all
.endc

.end
