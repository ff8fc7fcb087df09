* Extracted ondra_amp in the form that signoff writes into cells.spice, cut down to one device of each kind
.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
X0 vcn vcn VSS PW sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=6
X1 OUT vcn d1 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X2 OUT VCP s3 VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X3 s3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X5 vcn IBN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X7 gate IN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X10 gate OUT sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X15 VSS gate d1 PW sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=2
X17 d1 gate VSS PW
+ sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2
X18 OUT AZH gate VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=0.5
Cw11 IN OUT 4.17415e-15
Cw18 IN gate 5.04069e-14
.ends ondra_amp

* ondra_bias
.subckt ondra_bias VDDA VSS VBP VCP IBN VBNC VCNC
xmp1a nb vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 w=6.4 l=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
xmn1a nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ondra_bias
