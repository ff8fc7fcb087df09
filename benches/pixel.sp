ONDRA pixel: column level after reset, the pixel alone

* supplies
vpix vddpix 0 {vddpix}
vvss vss 0 0

* row controls from bench sources through 10 kOhm, 100 ns edges
* RST_N is held low from the start and rises at 1.0 us; RS_N falls at 0.1 us and stays low.
vrs rs_src 0 pwl(0 {vddpix} 0.1u {vddpix} 0.2u 0)
vrst rst_src 0 pwl(0 0 1.0u 0 1.1u {vddpix})
rrs rs_src rs_n 10k
rrst rst_src rst_n 10k

* photodiode, 10 fF of MIM and no photocurrent
xpd_cap pd vss sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1

* column line, 1.5 pF estimated, and the column load's 4 uA
* The sink lets go below about 0.2 V, so the column does not run below ground while the row
* is not yet selected.
ccol col vss 1.5p
bsink col vss i = 4u * tanh(max(v(col), 0) / 50m)

xpix vddpix rst_n rs_n pd col vss ondra_pixel

.control
tran 1n 2.2u
meas tran col_reset_v find v(col) at=2.1u
echo "col_reset_v = $&col_reset_v"
.endc

.end
