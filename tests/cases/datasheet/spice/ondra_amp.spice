* ondra_amp, cut down to one device of each kind
.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
xm1 d1 gate VSS PW sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4
xm2 OUT vcn d1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
xcin1 gate IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends ondra_amp
