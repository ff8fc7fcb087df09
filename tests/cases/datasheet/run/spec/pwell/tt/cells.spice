* The cells of bench pwell
* ondra_amp
.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
xm1 d1 gate VSS PW sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4
xcin1 gate IN sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends ondra_amp

* ondra_bias
.subckt ondra_bias VDDA VSS VBP VCP IBN VBNC VCNC
xmp1a vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1
.ends ondra_bias
