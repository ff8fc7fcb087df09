ONDRA model block runs, amplifier with its bias, open loop over the read and closed-loop noise

* supplies
vdda vdda 0 {vdd}
vpix vddpix 0 {vddpix}

* bias and amplifier
xbias vdda 0 vbp vcp ibn vbnc vcnc ondra_bias
xamp in out azh vbp vcp ibn pw vdda 0 ondra_amp

* p-well from the negative rail, well junctions of the drawn deep n-well
vneg vneg 0 dc -0.8 ac 0
rneg vneg pw 1k
xwells pw vdda 0 ondra_wells

* column line, 1.5 pF, driven by the pixel follower's 20 kOhm
vcol colsrc 0 dc 1.5 ac 0
rcol colsrc in 20k
xccol in 0 sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24

* column ADC load, 2 pF
xcadc out 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* reset switch from the pixel rail, closed for the rest point
vaz azsrc 0 {vddpix}
raz azsrc azh 10k

* DC aids for the gate, which floats with AZ open
* The 1 GH inductor holds the gate at OUT less the bench shift at DC, so the shift walks OUT
* over the read while the gate stays free above a few hertz. The 1 TOhm resistor is noiseless.
vshift out shift 0
raid xamp.gate shift 1e12 noisy=0
lservo xamp.gate shift 1e9

* AC holds and drives, 1e-21 F (open) unless altered to 1 F
vdrive drive 0 dc 0 ac 0
cdrive drive xamp.gate 1e-21
vinhold inhold 0 dc 0 ac 0
cinhold inhold in 1e-21
vouthold outhold 0 dc 0 ac 0
couthold outhold out 1e-21
iout 0 out dc 0 ac 0

* the corner's MIM density and edge bias, for the capacitors read from the netlist
vmim_ca mim_ca 0 {sw_cap_mim_ca*1e15}
vmim_dw mim_dw 0 {sw_cap_mim_dw*1e6}

.control
set wr_vecnames
set wr_singlescale
set fa = 10
set fc = 100e3

* rest point, AZ closed
op
echo "mim_ca_ff_um2 = $&v(mim_ca)"
echo "mim_dw_um = $&v(mim_dw)"
echo "rest_v = $&v(out)"
let isup = -1e6*i(vdda)
echo "supply_ua = $&isup"

* reset switch conductance at two AZH levels, IN and OUT held, from the current into the held gate
* Its straight-line extension to zero conductance gives the AZH level where the switch opens.
alter couthold = 1
alter cdrive = 1
alter vouthold ac = 1
foreach azlevel 2.4 2.7
  alter vaz dc = $azlevel
  op
  set gate_level = $&v(xamp.gate)
  ac lin 1 $fc $fc
  let g_part = abs(real(i(vdrive)))
  echo "switch $azlevel $gate_level $&g_part"
end
alter vouthold ac = 0
alter couthold = 1e-21
alter cdrive = 1e-21

* open loop over the read, gate held at AC ground, at PW of -0.8 V and 0 V
* A row per shift: pw, OUT level, gate-to-OUT gain, OUT impedance and PW-to-OUT gain at fa.
alter vaz dc = 0
alter cdrive = 1
foreach pwlevel -0.8 0
  alter vneg dc = $pwlevel
  foreach shift 0 0.04 0.08 0.12 0.16 0.24 0.32
    alter vshift dc = $shift
    op
    set level = $&v(out)
    alter vdrive ac = 1
    ac lin 1 $fa $fa
    let gain = v(out)/v(xamp.gate)
    let part_re = real(gain)
    let part_im = imag(gain)
    set gain_re = $&part_re
    set gain_im = $&part_im
    alter vdrive ac = 0
    alter iout ac = 1
    ac lin 1 $fa $fa
    let part_re = real(v(out))
    let part_im = imag(v(out))
    set zout_re = $&part_re
    set zout_im = $&part_im
    alter iout ac = 0
    alter vneg ac = 1
    ac lin 1 $fa $fa
    let pwgain = v(out)/v(pw)
    let part_re = real(pwgain)
    let part_im = imag(pwgain)
    alter vneg ac = 0
    echo "open_loop $pwlevel $level $gain_re $gain_im $zout_re $zout_im $&part_re $&part_im"
  end
end

* capacitances at the rest point, AZ open, gate, IN and OUT held
* A row per PW level: gate total, gate to IN, gate to OUT, OUT total, gate to AZH, then the
* currents that PW drives into the held gate and OUT, per volt.
alter vshift dc = 0
alter cinhold = 1
alter couthold = 1
foreach pwlevel -0.8 0
  alter vneg dc = $pwlevel
  op
  alter vdrive ac = 1
  ac lin 1 $fc $fc
  let part = abs(imag(i(vdrive)))/(2*pi*frequency)
  set c_gate = $&part
  alter vdrive ac = 0
  alter vinhold ac = 1
  ac lin 1 $fc $fc
  let part = abs(imag(i(vdrive)))/(2*pi*frequency)
  set c_in = $&part
  alter vinhold ac = 0
  alter vouthold ac = 1
  ac lin 1 $fc $fc
  let part = abs(imag(i(vdrive)))/(2*pi*frequency)
  set c_fb = $&part
  let part = abs(imag(i(vouthold)))/(2*pi*frequency)
  set c_out = $&part
  alter vouthold ac = 0
  alter vaz ac = 1
  ac lin 1 $fc $fc
  let part = abs(imag(i(vdrive)))/(2*pi*frequency)/abs(v(azh))
  set c_az = $&part
  alter vaz ac = 0
  alter vneg ac = 1
  ac lin 1 $fc $fc
  let part = imag(i(vdrive)/v(pw))/(2*pi*frequency)
  set c_pw_gate = $&part
  let part = imag(i(vouthold)/v(pw))/(2*pi*frequency)
  set c_pw_out = $&part
  let part = real(i(vouthold)/v(pw))
  alter vneg ac = 0
  echo "capacitance $pwlevel $c_gate $c_in $c_fb $c_out $c_az $c_pw_gate $c_pw_out $&part"
end

* back to PW at -0.8 V
alter vneg dc = -0.8

* closed-loop noise in the amplify configuration
op
alter cinhold = 1e-21
alter couthold = 1e-21
alter cdrive = 1e-21
alter vcol ac = 1
ac dec 10 1k 10meg
let closed_loop_gain = mag(v(out))
wrdata model_gain.txt closed_loop_gain
set sqrnoise
noise v(out) vcol dec 20 1 1g 1

* the spectra are the plot before the totals
setplot previous
wrdata model_noise.txt all
.endc

.end
