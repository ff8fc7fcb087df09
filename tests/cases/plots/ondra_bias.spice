* ondra_bias, cut down to one device of each side
.subckt ondra_bias VDDA VSS VBP VCP IBN VBNC VCNC
xmp1a nb vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1
xmn1a nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
.ends ondra_bias
