ONDRA p-well to output transfer in the amplify configuration

.include benches/wells.sp

* supplies
vdda vdda 0 {vdd}
vpix vddpix 0 {vddpix}

* bias and amplifier
xbias vdda 0 vbp vcp ibn vbnc vcnc ondra_bias
xamp in out azh vbp vcp ibn pw vdda 0 ondra_amp

* p-well from the negative rail, well junctions of the drawn deep n-well
vneg vneg 0 dc -0.8 ac 1
rneg vneg pw 1k
xwells pw vdda 0 ondra_wells

* column line, 1.5 pF estimated, driven by the pixel follower's 20 kOhm
vcol colsrc 0 1.5
rcol colsrc in 20k
xccol in 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24

* column ADC load, 2 pF
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* AZ open
vaz azsrc 0 0
raz azsrc azh 10k

* DC aids for the gate, which floats with AZ open
* The noiseless 1 TOhm resistor is the stated aid. The 1 GH inductor beside it (6 TOhm at 1 kHz)
* pins the gate to OUT at DC, because junction leakage through 1 TOhm would move the operating
* point at 125 C.
raid xamp.gate out 1e12 noisy=0
lservo xamp.gate out 1e9

* open-loop probes for the loop gain, off unless altered
vdrive drive 0 dc 0 ac 0
cdrive drive xamp.gate 1e-21
vdrout driveout 0 dc 0 ac 0
cdrout driveout out 1e-21

.control
save out pw in xamp.gate xamp.d1

* p-well at -0.8 V
op
echo "rest_v = $&v(out)"
set rest_bias = $&v(out)
echo "vds1_v = $&v(xamp.d1)"
ac lin 1 1k 1k
let h1 = mag(v(out))
echo "pw_gain_bias = $&h1"
set h1v = $&h1

* p-well at 0 V
alter vneg dc = 0
op
echo "rest0_v = $&v(out)"

* rest-level shift, the threshold shift of M1 that the reverse bias gives
let shift = $rest_bias - v(out)
echo "body_shift_v = $&shift"
echo "vds1_pw0_v = $&v(xamp.d1)"
ac lin 1 1k 1k
let h0 = mag(v(out))
echo "pw_gain_zero = $&h0"
let rej = 20*log10(h0/$h1v)
echo "rejection_db = $&rej"

* loop gain at 1 kHz with the p-well at 0 V, forward and feedback halves
alter vneg ac = 0
alter cdrive = 1
alter vdrive ac = 1
ac lin 1 1k 1k
let fwd = mag(v(out)/v(xamp.gate))
set fwdv = $&fwd
echo "forward_gain = $&fwd"
alter cdrive = 1e-21
alter vdrive ac = 0
alter cdrout = 1
alter vdrout ac = 1
ac lin 1 1k 1k
let fbk = v(xamp.gate)/v(out)
let beta = mag(fbk)
let lg = 20*log10($fwdv*beta)
echo "beta = $&beta"
echo "pw0_loop_gain_db = $&lg"
.endc
.end
