* ondra_amp cut down for the model's netlist tests: M1 in two fingers, one load unit, the
* cascodes, the reset switch, four Cin units (the last 10 um wide) and Cf, one dummy on IN
.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
X15 VSS gate d1 PW sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=2
X17 d1 gate VSS PW sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2
X1 OUT vcn d1 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X0 vcn vcn VSS PW sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=6
X5 vcn IBN VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 s3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X2 OUT VCP s3 VDDA sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=1
X18 OUT AZH gate VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.203 pd=1.98 as=0.203 ps=1.98 w=0.7 l=0.5
X7 gate IN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X19 gate IN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X20 IN gate sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X22 gate IN sky130_fd_pr__cap_mim_m3_1
+ l=11 w=10
X10 gate OUT sky130_fd_pr__cap_mim_m3_1 l=11 w=11 $ Cf
X16 IN IN sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw18 IN gate 5.04e-14
.ends
