ONDRA amplifier loop gain, reset and amplify configuration

.include spice/ondra_bias.spice
.include benches/wells.sp

* supplies
vdda vdda 0 {vdd}
vpix vddpix 0 {vddpix}

* bias and amplifier
xbias vdda 0 vbp vcp ibn vbnc vcnc ondra_bias
xamp in out azh vbp vcp ibn pw vdda 0 ondra_amp

* p-well from the negative rail, well junctions of the drawn deep n-well
vneg vneg 0 -0.8
rneg vneg pw 1k
xwells pw vdda 0 ondra_wells

* column line, 1.5 pF estimated, driven by the pixel follower's 20 kOhm
vcol colsrc 0 1.5
rcol colsrc in 20k
xccol in 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24

* column ADC load, 2 pF
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* reset switch drive from the pixel rail
vaz azsrc 0 {vddpix}
raz azsrc azh 10k

* DC aids for the gate, which floats with AZ open
* The noiseless 1 TOhm resistor is the aid for the AC runs. The 1 GH inductor holds the gate
* at OUT less a bench shift (0 V at rest, 0.32 V at the top of the read) for the open-loop gain,
* because junction leakage through 1 TOhm would move the operating point at 125 C.
vshift out shift 0
raid xamp.gate shift 1e12 noisy=0
lservo xamp.gate shift 1e9

* open-loop drive of the gate, used only for the gain runs
vdrive drive 0 dc 0 ac 0
cdrive drive xamp.gate 1e-21

* test currents into the gate and the output, for the loop gain
igate 0 xamp.gate dc 0 ac 0
iout 0 out dc 0 ac 0

.control
save out pw in xamp.gate vdda#branch

* The loop gain comes from the closed loop's 2x2 impedance matrix at the gate and OUT, one
* current injection at each. Its inverse gives the admittances, whose reciprocal part (y12)
* is the feedback network and whose non-reciprocal part (y21 - y12) is the amplifier's
* transadmittance. The return ratio of that transadmittance is the loop gain. No device
* parameter is read, so the deck runs on the extracted amplifier as it does on the schematic.

* reset configuration
op
let vgb = v(xamp.gate) - v(pw)
echo "rest_v = $&v(out)"
set restv = $&v(out)
echo "vgb_v = $&vgb"
let isup = -1e6*i(vdda)
echo "supply_ua = $&isup"
alter igate ac = 1
ac dec 40 10 1g
set gate_run = $curplot
alter igate ac = 0
alter iout ac = 1
ac dec 40 10 1g
set out_run = $curplot
alter iout ac = 0
let z11 = {$gate_run}.v(xamp.gate)
let z21 = {$gate_run}.v(out)
let z12 = {$out_run}.v(xamp.gate)
let z22 = {$out_run}.v(out)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let tl = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let gm_us = 1e6*real(y21[0] - y12[0])
let ron = 1/real(-y12[0])
let rout_mohm = 1e-6/real(y22[0] + y12[0])
let t0_db = tdb[0]
echo "gm_us = $&gm_us"
echo "az_ron_ohm = $&ron"
echo "rout_mohm = $&rout_mohm"
echo "reset_loop_db = $&t0_db"
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pm = 180 + phc
echo "reset_cross_hz = $&fc"
echo "phase_margin_deg = $&pm"

* open-loop gain at the reset point
alter vaz dc = 0
alter cdrive = 1
alter vdrive ac = 1
ac lin 1 1 1
let a0 = db(v(out)/v(xamp.gate))
echo "dc_gain_db = $&a0"

* open-loop gain at the top of the read
alter vshift dc = 0.32
ac lin 1 1 1
let a1 = db(v(out)/v(xamp.gate))
echo "top_gain_db = $&a1"
op
let rise = v(out) - $restv
echo "top_rise_v = $&rise"

* amplify configuration
alter vshift dc = 0
alter cdrive = 1e-21
alter vdrive ac = 0
op
alter igate ac = 1
ac dec 40 10 1g
set gate_run = $curplot
alter igate ac = 0
alter iout ac = 1
ac dec 40 10 1g
set out_run = $curplot
alter iout ac = 0
let z11 = {$gate_run}.v(xamp.gate)
let z21 = {$gate_run}.v(out)
let z12 = {$out_run}.v(xamp.gate)
let z22 = {$out_run}.v(out)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let tl = (y21 - y12)*(-y12)/(y11*y22 - y12*y12)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac fc when tdb=0 fall=last
meas ac phc find tph at=fc
let pm = 180 + phc
echo "amplify_cross_hz = $&fc"
echo "phase_margin_deg = $&pm"
.endc
.end
