* Well junctions of the drawn amplifier core, which extraction does not carry

* drawn sizes, as layout/ondra_amp.tcl prints them
.param pw_area=164.17 pw_perim=56.47 dnw_area=226.58 dnw_perim=64.71

* p-well to deep n-well, as its junction capacitance
* The kit's pw2dn diode carries a series resistance of a few picoohms at these areas, so
* its current is round-off noise. It moved PW by 20 to 40 mV in the operating point and
* in every transient, with the time step. This junction is therefore a capacitor that
* follows the kit's pw2dn capacitance parameters with bias, corner and temperature. Its
* leakage, some tens of pA at 125 C, is left out, which is 0.1 mV or less on the 1 kOhm feed.
.param pw_cja={pw_area*sw_pw_dnw_cj*1e-12} pw_cjs={pw_perim*3.743e-16*sw_func_pw_dnw_cj}

.subckt ondra_wells PW DNW SUB
cpw DNW PW c = {pw_cja*(1 + 0.0016157*(temper - 30))
+ * pwr(1 + max(v(DNW, PW), -0.3)/(0.58758 - 0.0025003*(temper - 30)), -0.33982)
+ + pw_cjs*(1 + 0.0008*(temper - 30))
+ * pwr(1 + max(v(DNW, PW), -0.3)/(0.5348 - 0.001675*(temper - 30)), -0.23357)}
xsub SUB DNW sky130_fd_pr__model__parasitic__diode_ps2dn area={dnw_area} perim={dnw_perim}
.ends ondra_wells
