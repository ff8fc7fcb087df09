* Well junctions of the drawn amplifier core, which extraction does not carry

* drawn sizes, as layout/ondra_amp.tcl prints them
.param pw_area=164.17 pw_perim=56.47 dnw_area=226.58 dnw_perim=64.71

* p-well to deep n-well, as its junction capacitance
* The kit's pw2dn diode carries a series resistance of a few picoohms at these areas, so
* its current is round-off noise. It moved PW by 20 to 40 mV in the operating point and
* in every transient, with the time step. This junction is therefore a diode of its own
* with the kit's pw2dn capacitance parameters, absolute for this well, and no series
* resistance or current. Its leakage, some tens of pA at 125 C, is left out, which is
* 0.1 mV or less on the 1 kOhm feed. A capacitor written as an expression of v(DNW, PW)
* did the same but took steps of picoseconds with the supplies at 0 V.
.param pw_cja={pw_area*sw_pw_dnw_cj*1e-12} pw_cjs={pw_perim*3.743e-16*sw_func_pw_dnw_cj}

.subckt ondra_wells PW DNW SUB
* saturation current of 1e-30 A, so the junction carries no current
.model pw_dnw_junction d level=3 tlevc=1 tnom=30 is=1e-30
+ cj={pw_cja} mj=0.33982 pb=0.58758 cta=0.0016157 tpb=0.0025003
+ cjsw={pw_cjs} mjsw=0.23357 php=0.5348 ctp=0.0008 tphp=0.001675

* cj and cjsw are already the whole well's, so area and perimeter are one
dpw PW DNW pw_dnw_junction area=1 pj=1
xsub SUB DNW sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perim}
.ends ondra_wells
