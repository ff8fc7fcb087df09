* ondra_colload, cut down to one sink and one cascode
.subckt ondra_colload COL VBNC VCNC VSS
xmb1 TAIL VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4
xmc1 COL VCNC TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1
.ends ondra_colload
