* ondra_amp, cut down to the names of its input pair and capacitors
.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
xm1 d1 gate VSS PW sky130_fd_pr__nfet_01v8 W=20 L=2 nf=4
xm1r vcn vcn VSS PW sky130_fd_pr__nfet_01v8 W=0.5 L=6
xcin1 gate IN sky130_fd_pr__cap_mim_m3_1 W=11 L=11
xcf gate OUT sky130_fd_pr__cap_mim_m3_1 W=11 L=11
.ends ondra_amp
