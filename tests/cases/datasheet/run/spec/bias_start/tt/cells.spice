* The cells of bench bias_start
* ondra_bias
.subckt ondra_bias VDDA VSS VBP VCP IBN VBNC VCNC
xmp1a vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1
xmn1a nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
.ends ondra_bias
