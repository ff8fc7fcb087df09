ondra_lshift bench: one shifter on a row line and one on the AZ gate, two input pulses each

* supplies
vpix vddpix 0 {vddpix}
vdda vdda 0 {vdd}
vvss vss 0 0
vamp amp_in 0 0.95

* input from a 1 kOhm source, 2 ns edges
vin src_in 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0 8u 0 8.002u {vdd} 11u {vdd} 11.002u 0)
rrow src_in in_row 1k
raz src_in in_az 1k

* shifters
xrow in_row out_row row_n vdda vddpix vss ondra_lshift
xaz in_az out_az azh vdda vddpix vss ondra_lshift

* loads: pixel row-select gate plus 0.5 pF row line, AZ switch gate plus its wire
xlrow vddpix row_n vddpix vddpix sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ row-select gate of one pixel
xcrow row_n vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ row line estimate, 0.5 pF
xlaz amp_in azh amp_in vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ AZ switch gate, upper estimate
xcaz azh vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ AZH wire estimate

.tran 2n 14u 0 5n

.control
save v(vddpix) v(row_n) v(azh)
tran 2n 14u 0 5n

meas tran vp find v(vddpix) at=1.9u

* 10-90% edges of both outputs
* Each measure starts from zero, so a missing edge reads as 0 ns instead of the last good one.
let rmin = 1
let fmin = 1
foreach out row_n azh
  foreach t 2u 8u
    let edge_f = 0
    meas tran edge_f trig v($out) val=0.9*vp fall=1 td=$t targ v($out) val=0.1*vp fall=1 td=$t
    let fmin = min(fmin, edge_f)
  end
  foreach t 5u 11u
    let edge_r = 0
    meas tran edge_r trig v($out) val=0.1*vp rise=1 td=$t targ v($out) val=0.9*vp rise=1 td=$t
    let rmin = min(rmin, edge_r)
  end
end

let rise_ns = rmin*1e9
let fall_ns = fmin*1e9
echo "rise_ns_min = $&rise_ns"
echo "fall_ns_min = $&fall_ns"
.endc

.end
