* ondra_colload, schematic
.subckt ondra_colload COL VBNC VCNC VSS
xmn1 mid VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4
.ends
