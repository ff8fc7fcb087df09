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
     - Amplifier output, to the column ADC. It rests near 0.85 V at tt and rises by four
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

Either supply may come up first. The exposure limit comes from junction leakage on the
amplifier's open gate at 125 C, which moves OUT by about 1.6 mV in 50 us. At lower temperature
longer exposures work, but they are not part of this specification.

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

The table is the sign-off run of signoff/ondra.toml (``signoff run signoff/ondra.toml``) that
``.ci/run`` made on a clean clone of commit 76768f3, at the tt, slow_cold and fast_hot corners.
It ended with SIGNOFF PASS. The Source column says where each figure comes from. Every bench
that runs the amplifier simulates it from its extracted layout with its wiring capacitance,
and simulates the blocks that are not drawn from their schematics. The model's rows come from the model,
whose parameters are block runs of the extracted amplifier. Noise is an estimate from .noise,
since ngspice has no periodic noise analysis.

.. include:: datasheet_table.rst

The drawn amplifier core alone (DRC and LVS of its layout, and its open-loop gain on the
extraction):

.. include:: datasheet_amp_table.rst

Main curves
-----------

All curves are simulations at the stated corner with the amplifier extracted from its layout
and the other blocks as schematics. ``make plots`` (scripts/datasheet_plots.py) made them, and
each names its commit in its footer.

.. image:: plots/cds_transfer.png

.. image:: plots/settling.png

.. image:: plots/loop_gain.png

.. image:: plots/pwell_transfer.png

.. image:: plots/noise_contributions.png

.. image:: ondra_amp_layout.png

The last is the drawn amplifier core, with its deep n-well, guard ring and the five MIM units
with a dummy at each end.

Model
-----

The model (doc/model.rst) runs in the sign-off as the model bench, on the extracted
amplifier at each corner. Its gain is held within 0.5 % of transistor reads near 10, 40 and
80 mV of the same netlist, and its own CDS gain within 2 % of 4. The figures below are from
the model bench of the same sign-off run, commit 76768f3.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model figure
     - tt
     - slow_cold
     - fast_hot
   * - CDS gain, 10 / 80 mV read
     - 4.0033 / 3.9927
     - 4.0100 / 3.9931
     - 3.9965 / 3.9906
   * - Worst difference from the transistor reads
     - 0.041 %
     - 0.076 %
     - 0.110 %
   * - Loop gain in the amplify phase
     - 61.4 dB
     - 60.1 dB
     - 59.0 dB
   * - gm of M1, gmb/gm at PW -0.8 V and 0 V
     - 166 uS, 0.168, 0.232
     - 152 uS, 0.163, 0.234
     - 177 uS, 0.175, 0.230
   * - Offset after CDS, from the kick's residue
     - 30 uV
     - 47 uV
     - 18 uV
   * - kT/C at AZ opening, removed by CDS
     - 74 uV
     - 61 uV
     - 91 uV
   * - Amplifier and bias noise after CDS (no pixel)
     - 82 uV
     - 69 uV
     - 103 uV
   * - Input-referred error of 30 mV on PW, at -0.8 V / 0 V
     - 5.83 / 7.97 mV
     - 5.38 / 7.55 mV
     - 6.34 / 8.29 mV
   * - Largest disturbance within 300 uV, at -0.8 V / 0 V
     - 1.55 / 1.13 mV
     - 1.68 / 1.20 mV
     - 1.42 / 1.09 mV
   * - Its growth with the reverse bias (stretch row, at least 30 %)
     - 36.4 %
     - 39.8 %
     - 30.5 %

The disturbance is 30 mV e^(-t / 1 us) sin(2 pi t / 1 us) on PW, starting anywhere from
2 us before SHR to SHS, and the error is the worst change it makes from SHR to SHS, referred to
the column. Over 0 to 80 mV the model's CDS output stays within 15 uV of a straight line at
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
   The body bias stops at -0.8 V. The gate of M1 rests near 0.95 V at slow_cold and rises with
   the output during a read, and the gate-to-body voltage must stay under 1.98 V, the highest
   supply that the thin oxide sees anywhere else on the die. The worst gate-to-body voltage is 1.867 V over every read at fast_hot and 1.833 V through the supply ramps at slow_cold (rows gate_stress_read and gate_stress_ramp). The p-well to deep
   n-well junction sees VDDA plus 0.8 V, 2.78 V at most. At -0.8 V gmb/gm falls from 0.232 to
   0.168 at tt (2.8 dB, 2.4 to 3.1 dB over the corners), less than the published two thirds,
   and in the model the largest disturbance within a fixed error grows by 30.5 to 39.8 %
   against the published 40 %. The published figure is the amplitude at which the switching
   noise equals the device noise at one frequency. Ours is the largest amplitude whose error at
   SHS stays within 300 uV after CDS.

Isolation by deep n-well
   M1 sits in its own p-well over a deep n-well tied to VDDA, inside a guard ring, so its body can
   be biased apart from the substrate (triple-well isolation, Section 2.2.2 of the same work).
   The p-well is driven through 1 kOhm from the negative pixel rail. The amplifier's cascode gate
   comes from a replica of M1 in the same p-well, so M1 keeps its drain voltage when the p-well
   moves. The sign-off's fault m1_body_vss (M1 in the substrate) shows what the well buys.
   With the well the rest level rises by 0.155 V or more when PW goes from 0 V to -0.8 V (row
   body_shift, slow_cold). Without it the rest level falls by 0.002 V.

Headroom lost when slow and cold
   The reverse bias raises M1's threshold by about 0.18 V, so the output rests near 0.95 V at
   slow_cold, and an 80 mV read lifts it to about 1.27 V. That leaves 0.35 V at 1.62 V for the
   cascoded pMOS load, which is why the load's devices run at a VDSAT near 0.1 V. The open-loop
   gain at the top of the read is 71.1 dB at slow_cold against 57 dB required (row top_gain).
   The headroom runs out at a crossing that the sign-off corners do not reach: ss transistors
   at 125 C and 1.62 V with low-resistance poly, where the constant-gm bias runs the amplifier
   at 23 uA and the pMOS cascode enters triode. There the gain at the top of the read is
   47.4 dB and the 80 mV read's CDS gain 3.904 (doc/crossings.rst, make crossings on commit
   54b95e3).

Open items
----------

signoff/pending lists what is not met, with its reason:

* top_gain and cds_gain at ss, 125 C, 1.62 V with low-resistance poly, above. Five recorded
  attempts on the cascode and its bias reached 54.1 dB. A bias current that does not rise with
  low-resistance poly when hot, or a wider drawn load, is the likely cure.
* signoff labels every channel row "on the schematic" although the amplifier in those runs is
  the extracted one. CI's own check of every run's netlist stands in.

The bias, pixel, column load, clamp and level shifters are not drawn yet, and their figures
are from schematics.
