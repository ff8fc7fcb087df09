ONDRA bias: amplifier current from a copy of the amplifier's load, the bias alone

* supply, ramped from 0 in 10 us so that the start-up and the fast start run as after power-up
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 1
vvss vss 0 0

xbias vdda vss vbp vcp ibn vbnc vcnc ondra_bias

* amplifier load copy: four units on VBP into s3, the cascode on VCP, drain held at the rest level
xl3a s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 1
xl3b s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 2
xl3c s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 3
xl3d s3 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 4
xl4 out vcp s3 vdda sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ cascode
* The output level follows the ramp to 0.85 V, so the cascode's drain never rises above VDDA.
vout out 0 pwl(0 0 10u 0.85)

* amplifier diode on IBN
xl6 ibn ibn vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ amplifier diode

* column load copy on VBNC and VCNC, the column held at its level after reset
xlb1 tail vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sink unit 1
xlb2 tail vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sink unit 2
xlb3 tail vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sink unit 3
xlb4 tail vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sink unit 4
xlc1 col vcnc tail vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode 1
xlc2 col vcnc tail vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode 2
xlc3 col vcnc tail vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode 3
xlc4 col vcnc tail vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode 4
vcol col 0 1.5

.control
save vdda vbp vcp i(vout)
tran 10n 40u

* the amplifier's current, the mean of the last microsecond
let iamp = i(vout)
meas tran iavg avg iamp from=39u to=40u
let amp_ua = iavg*1e6
echo "amp_ua = $&amp_ua"
.endc

.end
