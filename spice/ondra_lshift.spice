* ondra_lshift: VDDA to VDDPIX level shifter with slew-limited inverted output

.subckt ondra_lshift IN OUT OUT_N VDDA VDDPIX VSS

* input inverter
xmip INB IN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one thick-oxide pull-down gate
xmin INB IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the load is a few fF

* latch
xmn1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide, it gets only VDDA of gate drive against a threshold near 1 V
xmn2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xmn1
xmp1 X Y VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak so that xmn1 wins with 3.6 V on its gate
xmp2 Y X VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmp1

* power-up skew
* X is tied up and Y down by small MIM caps, so a latch that wakes with VDDA still low holds Y low and OUT_N high.
xcx VDDPIX X sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ pulls X up with VDDPIX
xcy Y VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ holds Y at VSS

* plain output
xmop OUT X VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ OUT is a spare output with a light load
xmon OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmop

* slow output driver
* The edges are set by a poly resistor into OUT_N with its own 2.2 pF, which keeps the edge rate within a factor of 1.25 between a row line and the AZ gate.
xmdp DP Y VDDPIX VDDPIX sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance small against rup
xmdn DN Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance small against rdn
xrup DP OUT_N VSS sky130_fd_pr__res_high_po_0p35 L=59 $ rising edge near 330 ns into 2.2 to 2.7 pF, at least 200 ns with cold low-resistance poly
xrdn DN OUT_N VSS sky130_fd_pr__res_high_po_0p35 L=29 $ falling edge near 175 ns, half of rup because the nMOS is the weaker device
xco1 OUT_N VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ output capacitor, unit 1 of 4
xco2 OUT_N VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ unit 2 of 4
xco3 OUT_N VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ unit 3 of 4
xco4 OUT_N VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ unit 4 of 4

.ends ondra_lshift
