* The cells of bench column
* ondra_colload, extracted by Magic
.subckt ondra_colload COL VBNC VCNC VSS
X0 COL VCNC tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
X2 tail VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4
Cw0 COL VSS 2.1e-15
.ends ondra_colload

* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
