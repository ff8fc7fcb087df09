ONDRA datasheet loop gain, two-port impedances at the gate and OUT in reset and amplify configuration

* corner and cells from the sign-off run, written into the run folder
.include header.spice
.include cells.spice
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
* The noiseless 1 TOhm resistor is the aid for the AC runs. The 1 GH inductor beside it holds
* the gate at OUT at DC, because junction leakage through 1 TOhm would move the operating point
* at 125 C.
raid xamp.gate out 1e12 noisy=0
lservo xamp.gate out 1e9

* test currents into the gate and the output
igate 0 xamp.gate dc 0 ac 0
iout 0 out dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
save out xamp.gate

* One current injection at the gate and one at OUT give the closed loop's 2x2 impedance
* matrix. The loop gain is computed from it by the plot script, so no device parameter is read.

* reset configuration
op
echo "reset rest_v = $&v(out)"
alter igate ac = 1
ac dec 40 100 1g
set gate_run = $curplot
alter igate ac = 0
alter iout ac = 1
ac dec 40 100 1g
set out_run = $curplot
alter iout ac = 0
let z11_re = real({$gate_run}.v(xamp.gate))
let z11_im = imag({$gate_run}.v(xamp.gate))
let z21_re = real({$gate_run}.v(out))
let z21_im = imag({$gate_run}.v(out))
let z12_re = real({$out_run}.v(xamp.gate))
let z12_im = imag({$out_run}.v(xamp.gate))
let z22_re = real({$out_run}.v(out))
let z22_im = imag({$out_run}.v(out))
wrdata loop_reset.txt z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im

* amplify configuration
alter vaz dc = 0
op
echo "amplify rest_v = $&v(out)"
alter igate ac = 1
ac dec 40 100 1g
set gate_run = $curplot
alter igate ac = 0
alter iout ac = 1
ac dec 40 100 1g
set out_run = $curplot
alter iout ac = 0
let z11_re = real({$gate_run}.v(xamp.gate))
let z11_im = imag({$gate_run}.v(xamp.gate))
let z21_re = real({$gate_run}.v(out))
let z21_im = imag({$gate_run}.v(out))
let z12_re = real({$out_run}.v(xamp.gate))
let z12_im = imag({$out_run}.v(xamp.gate))
let z22_re = real({$out_run}.v(out))
let z22_im = imag({$out_run}.v(out))
wrdata loop_amplify.txt z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im
.endc

.end
