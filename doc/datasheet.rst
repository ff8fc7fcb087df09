ONDRA column readout channel
============================

ONDRA reads one column of a SKY130 image sensor. A 3T pixel drives the column line, which a
cascoded current sink loads, and a capacitive CDS amplifier with a gain of 4 turns the pixel's
reset and signal levels into an output step for a column ADC. The amplifier's input nMOS sits in
its own deep n-well, and its p-well is held 0.8 V below ground. This reverse body bias weakens
the path from substrate noise into the signal, which matters on a die whose image processor
shares the substrate with the pixel array. A beta-multiplier bias, three level shifters and a
row sequencer complete the channel.

Block diagram
-------------

::

    VDDPIX 3.0-3.6 V                               VDDA 1.62-1.98 V
       |                                               |
    +-------+ COL   +-----+  IN  +--------------------------+  OUT
    | pixel |--+----|clamp|  +---| ondra_amp                |---+--> column ADC (2 pF)
    |  3T   |  |    +-----+  |   |  Cin 4 x 250 fF, Cf 250 fF|   |
    +-------+  |             |   |  M1 in DNW, PW at -0.8 V  |   |
     PD  ^ ^   +-------------+   |  AZ switch (AZH)          |   |
         | |   |                 +--------------------------+   |
         | | +---------+             ^     ^  VBP VCP IBN
         | | | colload |<- VBNC VCNC |     |
         | | +---------+      +------------+    PW <- 1 kOhm <- VNEG
    RST_N RS_N      AZH       | ondra_bias |
         ^  ^        ^        +------------+
      +---------------------+
      | ondra_lshift x 3    |<-- rs, rst, az (1.8 V)
      +---------------------+
                 ^
           +-----------+ <-- clk (5 MHz), rst_n, start, hold
           | ondra_seq | --> shr, shs, busy (to the ADC)
           +-----------+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 1.8 V
     - Amplifier, bias and the level shifters' input side. The deep n-well is tied here.
   * - VDDD
     - supply
     - 1.8 V
     - Sequencer.
   * - VDDPIX
     - supply
     - 3.3 V
     - Pixel, clamp and the level shifters' output side.
   * - VSS
     - supply
     - 0 V
     - Ground and substrate, with the guard ring.
   * - PW
     - input
     - -0.8 V
     - The amplifier's isolated p-well. Connect to the negative pixel rail VNEG through
       1 kOhm (the source resistance that every figure below assumes).
   * - clk
     - input
     - 1.8 V
     - Sequencer clock, 5 MHz.
   * - rst_n
     - input
     - 1.8 V
     - Asynchronous reset, active low. It leaves AZ closed and the pixel's RS and RST off.
   * - start
     - input
     - 1.8 V
     - Starts one row on a rising clock edge while the sequencer is idle.
   * - hold
     - input
     - 1.8 V
     - Seen high at the 2.6 us edge, holds the row after SHR with AZ open, for an exposure.
   * - shr, shs
     - output
     - 1.8 V
     - Sample strobes for the column ADC. It samples on their falling edges.
   * - busy
     - output
     - 1.8 V
     - High while a row is read.
   * - OUT
     - output
     - 1.8 V
     - Amplifier output, to the column ADC. It rests near 0.81 V at tt and rises by four
       times the pixel's swing.
   * - COL
     - analog
     - 3.3 V
     - Column line, for test. It rests at the pixel's reset level less a follower drop.
   * - PD
     - analog
     - 3.3 V
     - Photodiode node. In the benches it is a MIM capacitor with a photocurrent source.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VDDA, VDDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - VDDPIX
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - VNEG, through 1 kOhm to PW
     -
     - -0.8 V
     -
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Clock
     -
     - 5 MHz
     -
   * - Exposure with hold asserted
     -
     -
     - 50 us
   * - Column ADC load on OUT
     -
     - 2 pF
     -

Either supply may come up first. The start-up time holds for a supply ramp from 0 V. A return from
a dip of VDDA to about 1 V fails it, because the start-up's timers keep their charge, the fast
start does not run again and the bias settles through its filter alone. The exposure limit comes
from junction leakage on the amplifier's open gate at 125 C, which moves OUT by about 1.6 mV in
50 us. At lower temperature longer exposures work, but they are not part of this specification.

A row takes 25 clock periods (5.0 us) from a start pulse:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Time
     - Event
   * - 0.0 us
     - RS turns on (edge of 100 ns or more) and RST turns on. AZ is closed.
   * - 1.0 us
     - RST turns off, and the column settles at the reset level.
   * - 2.0 us
     - AZ opens. The amplify phase starts (tA).
   * - 2.2 to 2.4 us
     - SHR. The ADC samples the reset level at tA + 0.4 us.
   * - 2.6 us
     - With hold high the row waits here, AZ open.
   * - 3.8 to 4.0 us
     - SHS. The ADC samples the signal at tA + 2.0 us, or 1.2 to 1.4 us after hold falls.
   * - 4.2 us
     - AZ closes softly (edge of 200 ns or more).
   * - 4.6 us
     - RS turns off.
   * - 5.0 us
     - busy falls.

The output is SHS less SHR, four times the column swing. The charge that the reset switch
injects as it opens is in both samples, so CDS removes it, except for the small part still
settling at SHR (see the model below).

Specification
-------------

The first table is the sign-off run of signoff/ondra.toml (``signoff run signoff/ondra.toml``)
on commit b795669, at the tt, slow_cold and fast_hot corners. It ended with SIGNOFF PASS, with
every row met and the three planted faults caught. Every analog block (pixel, column load, clamp,
bias, amplifier and level shifters) is simulated from its extracted layout with its wiring
capacitance, and so are the kit cells outside the sequencer (the az inverter and the benches'
buffers and clock gate). The sequencer is a netlist of kit cells, so the rows of the channel and
ramp benches, which run it on transistors, name it in the Source column. The model's rows come
from the model, whose parameters are block runs of the extracted blocks. Noise is an estimate
from .noise, since ngspice has no periodic noise analysis.

.. include:: datasheet_table.rst

The rows startup, ramp_stability and gate_stress_ramp come from the ramp bench, which ramps each
supply from 0 V in 10 us, in either order.

The same read and loop benches at the two crossings of the specification's ranges that bind
(signoff/ondra_edges.toml on commit b795669): ss transistors at 125 C and 1.62 V with
low-resistance poly, where the top of a read has the least headroom, at both pixel rails, and ff
transistors at 125 C and 1.98 V with high-resistance poly, where gm1 is lowest and settling is
slowest. Every crossing of the ranges is run by ``make crossings`` (doc/crossings.rst).

.. include:: datasheet_edges_table.rst

Each drawn block alone, with zero DRC errors in KLayout's deck and Magic's full rules and an LVS
match in netgen:

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Block
     - Size (outer box of the GDS)
     - LVS
     - Wiring capacitance
     - Picture
   * - ondra_amp
     - 101.4 x 33.9 um
     - 16 devices, 9 ports
     - 245 fF
     - ondra_amp_layout.png
   * - ondra_bias
     - 120.4 x 92.9 um
     - 95 devices, 7 ports
     - 1485 fF
     - ondra_bias_layout.png
   * - ondra_pixel
     - 12.4 x 10.5 um
     - 3 devices, 6 ports
     - 10 fF
     - ondra_pixel_layout.png
   * - ondra_colload
     - 22.4 x 8.9 um
     - 8 devices, 4 ports
     - 15 fF
     - ondra_colload_layout.png
   * - ondra_clamp
     - 4.8 x 13.6 um
     - 1 device, 4 ports
     - 4 fF
     - ondra_clamp_layout.png
   * - ondra_lshift
     - 62.0 x 39.5 um
     - 18 devices, 6 ports
     - 145 fF
     - ondra_lshift_layout.png

Their own rows, on their extractions:

.. include:: datasheet_blocks_table.rst

The load_current row feeds the copy of the reference stack from an ideal 4 uA source. In the
channel the column current is the bias's, and it follows the constant-gm core with process, poly
resistance and temperature, because the core sets gm and not current.

Main curves
-----------

All curves are simulations at the stated corner with every analog block extracted from its
layout. ``make plots`` (scripts/datasheet_plots.py) made them, and each names its commit in its
footer.

.. image:: plots/cds_transfer.png

.. image:: plots/settling.png

.. image:: plots/loop_gain.png

.. image:: plots/pwell_transfer.png

.. image:: plots/noise_contributions.png

Layout
------

Each block is drawn by one Magic script (layout/BLOCK.tcl) from the kit's device generators, and
``make layout-png`` draws these pictures from the GDS.

.. image:: ondra_amp_layout.png

The amplifier core, with its deep n-well (M1 in four fingers and its replica), the guard ring and
the five MIM units with a dummy at each end.

.. image:: ondra_bias_layout.png

The bias, with the core's and the matched pMOS units in one row, the 1:4 nMOS pair placed
symmetrically about its centre, the core resistor between its two copies and two dummy strips,
and the four MIM timers over the filter capacitors.

.. image:: ondra_pixel_layout.png

.. image:: ondra_colload_layout.png

.. image:: ondra_clamp_layout.png

.. image:: ondra_lshift_layout.png

The pixel, the column load (four sink units side by side between two dummies, cascodes above) and
the clamp fit the 25 um column pitch. The level shifter holds its latch pair side by side and its
output capacitor as a 2 x 2 MIM array.

Model
-----

The model (doc/model.rst) runs in the sign-off as the model bench, on the extracted
amplifier, bias and level shifter at each corner. Its gain is held within 0.5 % of transistor
reads near 10, 40 and 80 mV of the same netlist, and its own CDS gain within 2 % of 4. The
figures below are from the model bench of the same sign-off run, commit b795669.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model figure
     - tt
     - slow_cold
     - fast_hot
   * - CDS gain, 10 / 80 mV read
     - 4.0001 / 3.9922
     - 4.0069 / 3.9929
     - 3.9929 / 3.9894
   * - Worst difference from the transistor reads
     - 0.026 %
     - 0.057 %
     - 0.105 %
   * - Loop gain in the amplify phase
     - 62.6 dB
     - 61.3 dB
     - 59.6 dB
   * - gm of M1, gmb/gm at PW -0.8 V and 0 V
     - 210 uS, 0.168, 0.235
     - 187 uS, 0.163, 0.237
     - 235 uS, 0.176, 0.233
   * - Offset after CDS, from the kick's residue
     - 22 uV
     - 39 uV
     - 11 uV
   * - kT/C at AZ opening, removed by CDS
     - 76 uV
     - 63 uV
     - 95 uV
   * - Amplifier and bias noise after CDS (no pixel)
     - 78 uV
     - 64 uV
     - 98 uV
   * - Input-referred error of 30 mV on PW, at -0.8 V / 0 V
     - 6.73 / 9.26 mV
     - 6.17 / 8.72 mV
     - 7.35 / 9.69 mV
   * - Largest disturbance within 300 uV, at -0.8 V / 0 V
     - 1.34 / 0.98 mV
     - 1.46 / 1.04 mV
     - 1.23 / 0.93 mV
   * - Its growth with the reverse bias (stretch row, at least 30 %)
     - 37.3 %
     - 40.8 %
     - 31.5 %

The disturbance is 30 mV e^(-t / 1 us) sin(2 pi t / 1 us) on PW, starting anywhere from
2 us before SHR to SHS, and the error is the worst change it makes from SHR to SHS, referred to
the column. Over 0 to 80 mV the model's CDS output stays within 10 uV of a straight line at
every corner (doc/model_linearity.rst).

Changes from the published amplifier
------------------------------------

The technique comes from Salman, Substrate Induced Signal Integrity in 2D and 3D ICs, Section
2.3.2. There a two-stage amplifier's input nMOS has its body reverse-biased from 0 to -3 V in a
3 V process. gm falls by 7.5 % while gmb falls by two thirds, and with a 1 us substrate-noise
period the peak noise that matches the device noise rises from 30 mV to 42.1 mV (Table 2.1).
ONDRA keeps the idea and changes four things.

Supply
   The column amplifier runs on the 1.8 V core supply, from 1.62 to 1.98 V, so its input device
   is a thin-oxide nfet_01v8. The published amplifier could swing its body over the whole 3 V.

Body-bias limit
   The body bias stops at -0.8 V. The gate of M1 rests near 0.84 V at slow_cold and rises with the
   output during a read, and the gate-to-body voltage must stay under 1.98 V, the highest supply
   that the thin oxide sees anywhere else on the die. The worst gate-to-body voltage is 1.771 V
   over every read and 1.764 V through the supply ramps of 10 us, in either order, both at
   slow_cold (rows gate_stress_read and gate_stress_ramp). These rows read M1 alone. The replica
   M1r in the same p-well, diode-connected with its gate at VCN, exceeds 1.98 V gate to body at
   fast_hot. It is always in strong inversion, so its oxide sees about its gate-source voltage,
   and the reverse bias falls across the depletion layer below it. The p-well to deep n-well
   junction sees VDDA plus 0.8 V, 2.78 V at most. At -0.8 V gmb/gm falls from 0.235 to 0.168 at tt
   (2.9 dB, 2.5 to 3.2 dB over the corners), less than the published two thirds, and in the model
   the largest disturbance within a fixed error grows by 31.5 to 40.8 % against the published
   40 %. The published figure is the amplitude at which the switching noise equals the device
   noise at one frequency. Ours is the largest amplitude whose error at SHS stays within 300 uV
   after CDS.

Isolation by deep n-well
   M1 sits in its own p-well over a deep n-well tied to VDDA, inside a guard ring, so its body can
   be biased apart from the substrate (triple-well isolation, Section 2.2.2 of the same work).
   The p-well is driven through 1 kOhm from the negative pixel rail. The amplifier's cascode gate
   comes from a replica of M1 in the same p-well, so M1 keeps its drain voltage when the p-well
   moves. The sign-off's fault m1_body_vss (M1 in the substrate) shows what the well buys.
   With the well the rest level rises by 0.156 V or more when PW goes from 0 V to -0.8 V (row
   body_shift, slow_cold). Without it the rest level falls by about 0.001 V.

Headroom lost when slow and cold
   The reverse bias raises M1's threshold by about 0.18 V, which lifts the output's rest level
   and costs the pMOS load its headroom at the top of a read on the 1.62 V supply. M1 is 40 um2
   and runs in moderate inversion, so its gate-source voltage, and with it the rest level, stays
   low: 0.84 V at slow_cold, where an 80 mV read lifts OUT to about 1.17 V and leaves 0.45 V for
   the cascoded load. The open-loop gain at the top of the read is 73.5 dB at slow_cold (row
   top_gain). The headroom is least at a crossing that the sign-off corners do not reach: ss
   transistors at 125 C and 1.62 V with low-resistance poly, where the constant-gm bias runs the
   amplifier at 23 uA. There the gain at the top of the read is 63.2 dB against 57 dB and the
   80 mV read's CDS gain 3.987 (signoff/ondra_edges.toml in CI). With the 20 um2 M1 of the first
   drawn core it was 47.4 dB and 3.904, and the design notes hold the attempts that led to the
   larger device.

Open items
----------

signoff/pending lists what is open, with its reason:

* The shared-bias column array, the specification's later work, is not built yet.
* Magic's extraction puts about 0.09 fF/um2 between the plates of every MIM unit on top of the
  kit's MIM model. The rows that it moves (the level shifter's edges and the bias's start) are
  met both on the extraction and on the schematics.
