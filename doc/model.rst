Model
=====

model/ondra_model.py is a small-signal model of the column amplifier in the amplify phase. It
gives the CDS gain and its error, the offset that CDS leaves, kT/C and device noise, and the
input-referred effect of a decaying-sine disturbance on the p-well. Its parameters come from
block runs of the amplifier with its bias at the same corner, so with both drawn they
describe the extracted blocks. The sign-off holds it to the transistors in the model bench.

Parameters
----------

The model bench (model/model_bench.py, bench ``model`` in signoff/ondra.toml) runs two decks
through the corner's header and netlist. Both measure at ports and named nets only, because
the extracted devices are renumbered.

benches/model_block.sp
   Amplifier with its bias, the 20 kOhm and 1.5 pF column and the 2 pF load. With AZ open, a
   1 GH inductor holds the gate at OUT less a bench shift at DC, so the shift walks OUT over the
   read while the gate is free in AC. At 10 Hz and seven OUT levels from rest to 0.32 V above
   it, at PW of -0.8 V and 0 V, it gives the gate-to-OUT gain A, the output impedance and the
   PW-to-OUT gain, so gm, gmb and Rout. At 100 kHz with the gate, IN and OUT held it gives the
   gate node's total capacitance, its parts to IN, OUT, AZH and PW, and OUT's capacitance. The
   reset switch's conductance at two AZH levels, extended to zero, gives the AZH level where
   it opens. A closed-loop .noise run gives every device's output noise.
benches/model_read.sp
   The transistor reads: the amplifier with its bias, the column driven from a source through
   20 kOhm, AZ through a level shifter, rows of 0, 10, 40 and 80 mV. The empty row measures the
   kick's residue alone.

Cin and Cf are the MIM units found in the netlist's ondra_amp between the gate and IN or OUT,
at the corner's MIM density and edge bias. The extraction adds 50.5 fF of wiring and fringe to
Cin and 13.0 fF to Cf at every corner (model bench of the sign-off run of commit b795669, on the
extracted amplifier, cin_wire_ff and cf_wire_ff), which the block run measures and the model
adds. A block run more than
10 % from the netlist stops the bench.

Equations
---------

The CDS gain of a read with a column step V is

   G = (Cin / Cf) / (1 + 1 / (A beta)),  beta = Cf / (Cin + Cf + Cp)

with A averaged over the output swing as 1/A, because the gate moves by the integral of dV/A.

The read adds the kick's residue. When AZ opens, the switch's channel charge lands on the gate
and AZH keeps falling through the switch's overlap. We solve a three-node network (gate, OUT
and column, with gm, Rout, Cin, Cf, Cp, the load and the column's 20 kOhm and 1.5 pF) driven by
the AZH waveform of the transistor read from the time the switch opens. The channel charge is
the one value that makes OUT move by the measured kick at SHR. What the network still does
between SHR and SHS is the residue. It adds to a small read most, so the 10 mV read shows a
higher gain than the 80 mV read. The same residue over the gain is the offset after CDS.

kT/C is kT over the gate node's capacitance when AZ opens. CDS removes it, and it is printed
apart. Device noise is the closed-loop output noise of each device, weighted by the CDS transfer
4 sin^2(pi f T) with T = 1.6 us, and referred to the column by G. The devices are grouped by the
net on their gate, read from the netlist.

The p-well path follows M1's body effect. gmb/gm at PW of -0.8 V and 0 V fix gamma and 2 phi_F
of V_T = V_T0 + gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F)), so large swings bend as the
device does. At low frequency OUT / PW = -(Ctot / Cf) gmb / gm. The disturbance on PW is
30 mV e^(-t / 1 us) sin(2 pi t / 1 us). M1's current follows the threshold shift, and the gate
and OUT also see PW through their measured capacitances to it. The network gives OUT at SHR
and SHS, and the worst change over every start time from 2 us before SHR to SHS, over G, is the
input-referred error. The largest amplitude whose error stays within 300 uV (the read-noise
limit) is found by bisection at each p-well level, and its growth with the reverse bias is the
stretch row disturbance.

What the model leaves out is listed at the top of model/ondra_model.py, each item with its size
from the bench.

Records
-------

``make model-records`` runs the model bench at tt, slow_cold and fast_hot and writes two records
from those runs with model/model_records.py.

CDS transfer and linearity
   doc/model_linearity.rst gives the model's CDS output from 0 to 80 mV in 5 mV steps and its
   deviation from the least-squares line.

Disturbance sweep
   doc/model_disturbance.rst gives the input-referred error at SHS of disturbances from 1 to
   300 mV at both p-well levels, and the largest one within 300 uV.

Both are model figures on the extracted amplifier, bias and level shifter. The commit that they come from is named in
their first line.

.. include:: model_linearity.rst

.. include:: model_disturbance.rst
