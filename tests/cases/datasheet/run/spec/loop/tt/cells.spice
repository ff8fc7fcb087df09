* The cells of bench loop
* ondra_amp, extracted by Magic
.subckt ondra_amp IN OUT AZH VBP VCP IBN PW VDDA VSS
X15 VSS gate d1 PW sky130_fd_pr__nfet_01v8 w=5 l=2
Cw18 IN gate 5.04e-14
.ends ondra_amp

* ondra_bias
.subckt ondra_bias VDDA VSS VBP VCP IBN VBNC VCNC
xmp1a vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1
.ends ondra_bias
