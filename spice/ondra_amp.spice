* ondra_amp: cascoded column amplifier, input device reverse body-biased in its own deep n-well

.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS

* input device in the isolated p-well
xm1 d1 gate VSS PW sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 40 um2 in moderate inversion: the rest level sits 70 mV lower, which leaves the load room at the top of a read at 1.62 V, and gm1 is 165 uS at ff, 125 C, 1.98 V with high poly (loop bench, extracted, make crossings)

* cascode gate from a replica in the same p-well
* The replica runs about twelve times denser than M1, so VCN sits 0.3 to 0.5 V above the rest level
* and follows it when PW moves. M2 then keeps its VDS, and M1 gets the rest of the headroom.
xm6 IBN IBN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the current that the bias sinks
xm7 vcn IBN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ returns it into the replica
xm1r vcn vcn VSS PW sky130_fd_pr__nfet_01v8 W=0.5 L=6 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ replica of M1, about twelve times denser
xm2 OUT vcn d1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ wide cascode, low VGS leaves M1 its VDS

* cascoded pMOS load, four units matched to the bias reference
xm3a s3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 1, VDSAT near 0.1 V
xm3b s3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 2
xm3c s3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 3
xm3d s3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ load unit 4
xm4 OUT VCP s3 VDDA sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ cascode, VDSAT near 0.1 V for the top of the swing

* input and feedback capacitors, 250 fF units
* The gate is the first terminal (capm, the top plate) of every unit, so the bottom plates'
* capacitance to the substrate hangs on IN and OUT, where it is driven.
xcin1 gate IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ Cin unit 1
xcin2 gate IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ Cin unit 2
xcin3 gate IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ Cin unit 3
xcin4 gate IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ Cin unit 4
xcf gate OUT sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ Cf unit

* reset switch, gate driven to VDDPIX
xaz OUT AZH gate VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.7 L=0.5 nf=1 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ kick under 5 mV at fast_hot; R_on 4.6 kOhm at slow_cold keeps its pole near 27 MHz, four times the reset crossover

.ends ondra_amp
