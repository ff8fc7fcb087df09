ONDRA column load: output current with the column at 0.7 V, the load alone

* supplies
vdda vdda 0 {vdd}
vvss vss 0 0

* VBNC reference, as the bias makes it: four cascode copies over four bottom copies, diode-connected
* from the top and fed 4 uA
iref vdda vbnc_ref 4u
xmca vbnc_ref vcnc tail_ref vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmcb vbnc_ref vcnc tail_ref vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmcc vbnc_ref vcnc tail_ref vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmcd vbnc_ref vcnc tail_ref vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmba tail_ref vbnc_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device
xmbb tail_ref vbnc_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device
xmbc tail_ref vbnc_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device
xmbd tail_ref vbnc_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device

* VBNC filter, 100 kOhm and 5 pF as in the bias
rfilt vbnc_ref vbnc 100k
cfilt vbnc vss 5p

* VCNC from a weak diode fed 1 uA
icas vdda vcnc 1u
xmc vcnc vcnc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bias's cascode gate diode

* column, from 1.5 V down to 0.7 V at 1 us with a 100 ns edge; the load current is read in vcol
vcol col 0 pwl(0 1.5 1.0u 1.5 1.1u 0.7)

xload col vbnc vcnc vss ondra_colload

.control
tran 2n 5u
meas tran iload find i(vcol) at=4.9u
let load_ua = -iload * 1e6
echo "load_ua = $&load_ua"
.endc

.end
