Design review
=============

The plan was reviewed before design work by working concrete cases through it
at the worst corner. Each finding below has a fix in the plan or in the circuit,
and the bench, row or test that covers it. Findings R1 to R12 come from the
first review of the architecture. Findings S1 to S5 come from a second reading of
the plan and the specification, in which nothing was simulated. Findings C1 to C8
come from a review of the channel as first built on schematics, which reran the
project's own benches at the corners and at crossings of the specification's
ranges; C9 comes from the crossings run of the channel with its drawn
amplifier (doc/crossings.rst). Findings L1 to L5 come from a review of the plan
for the drawn core, the model and the faults, backed by two short runs of the
loop and p-well decks. Findings M1 to M8 come from a review of the model as
built, by a reader who had only the specification, the plan's Model and Faults
sections and the model's own files. It ran the model bench at tt, slow_cold and
fast_hot and worked its cases with copies of the model that each carried one
planted slip. Findings D1 to D5 come from a review of the plan for the
headroom change, the drawn channel and the column array, in which nothing was
simulated. D1 and D4 belong to the column array and stay open until it is
built. Finding E1 comes from a review of the drawn channel's datasheet against
its extracted blocks at every crossing of the supply, pixel-rail and
temperature ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss, -40 C, VDDPIX 3.0 V with an nMOS soft reset leaves the column at
       0.2 to 0.4 V, where the cascoded load is in triode on every read.
     - serious
     - pMOS hard reset to VDDPIX and pMOS row select on the follower's drain,
       both active low from the level shifters' OUT_N.
     - channel bench, row ``column_reset`` and the read rows; column bench
       ``load_margin_v``
   * - R2
     - AZ closing within a few ns shares OUT with the gate and lifts Vgb of M1
       to 2.0 to 2.26 V. A fast RS edge through Cin does the same.
     - serious
     - Soft AZ closing edge (200 ns or more) and RS edges of 100 ns or more from
       the level shifter's output stage. Reset state of the sequencer and power-up
       state of the shifters both close AZ.
     - rows ``gate_stress_read`` (channel, with the over-range read) and
       ``gate_stress_ramp`` (ramp bench, both supply orders)
   * - R3
     - With gm1 of 80 uS at slow_cold, SHR comes before the AZ kick has settled,
       so the 10 mV read has 1.2 to 2.1 % of gain error.
     - serious
     - gm1 of at least 120 uS at slow_cold (137 uS in the loop bench), kick at
       most 5 mV (see C3).
     - rows ``cds_gain`` on the 10 mV read of the channel bench at slow_cold and
       ``az_kick`` (channel bench)
   * - R4
     - A 1 by 1 um follower alone gives 300 to 390 uV of flicker noise at
       125 C after CDS.
     - serious
     - Follower of at least 10 um2, column-load bottom devices at least as large,
       M1 of at least 20 um2.
     - row ``read_noise`` (noise bench at 125 C, every corner)
   * - R5
     - A fully-on nfet_g5v0d10v5 row select in the signal path gets negative
       thermal noise from the kit, so .noise reads low or NaN.
     - serious
     - Row select on the follower's drain. The noise post script fails on a
       negative or NaN device entry that the deck does not list with a reason.
     - noise bench, and ``tests/test_noise_cds.py`` (a negative entry must fail)
   * - R6
     - Finite loop gain costs 0.8 % of gain error, not 0.5 %, with 60 dB at
       rest and 54 dB at the top of the swing.
     - minor
     - 66 dB at rest and 57 dB at the top, VDSAT of M3 and M4 at most 0.13 V.
     - rows ``dc_gain`` and ``top_gain`` (loop bench)
   * - R7
     - With VDDA up first, AZ turns on slowly as VDDPIX rises and the reset loop
       rings while R_on passes 0.1 to 1 MOhm.
     - minor
     - none in the circuit; the ramp bench shows the damping in both orders
     - row ``ramp_stability`` (ramp bench)
   * - R8
     - Level shifters and sequencer outputs are undefined while the supplies
       rise, so AZ may come up open.
     - minor
     - Skewed latches that power up with OUT_N high, asynchronous reset state of
       the sequencer.
     - lshift bench ``powerup_ok``, ramp bench, Icarus reset test
   * - R9
     - A second whole-channel transient was left out of the CI time budget.
     - minor
     - 5 MHz sequencer clock, ramp bench with the clock stopped until the
       supplies settle.
     - elapsed time printed by ``.ci/run``
   * - R10
     - The reference amplifier with PW at 0 V is squeezed at fast_hot, so its
       loop gain collapses and the rejection reads low.
     - minor
     - VCN from a replica of M1 in the same p-well.
     - pwell bench, ``pw0_loop_gain_db``
   * - R11
     - An over-range pixel at fast_hot pulls the gate of M1 near -1 V and
       forward-biases the AZ switch's junction.
     - minor
     - Column clamp (ondra_clamp) as a planned part, see S3.
     - row ``gate_floor`` (channel bench over-range read)
   * - R12
     - A model fed only rest-point parameters misses the 80 mV and 10 mV reads
       by up to 0.25 %.
     - minor
     - Loop gain averaged over the swing and the SHR residue of the kick.
     - row ``model_gain`` (the model is not built yet and is listed as pending)
   * - S1
     - The level shifters were never run at low VDDA with high VDDPIX. At
       slow_cold with VDDA 1.62 V and VDDPIX 3.6 V the pull-down has the least
       drive against the strongest cross-coupled pMOS, so AZ can stay closed.
     - serious
     - Shifter sized at that crossing and a bench that toggles all three
       shifters both ways there.
     - row ``lshift_toggle`` (lshift bench at every corner with VDDPIX at 3.0
       and 3.6 V, so slow_cold runs at 1.62 V against 3.6 V)
   * - S2
     - RST at the start of each row erases the exposure, so a pixel that has
       integrated for 1 ms is read as 1.6 us of light.
     - serious
     - Sequencer input ``hold`` keeps the row after SHR with AZ open until the
       exposure ends, then runs SHS. The longest exposure is 50 us at
       125 C, set by leakage on the open gate node.
     - row ``exposure_gain`` (exposure bench, 50 us of steady light); the hold
       sequence in the Icarus testbench
   * - S3
     - A saturated pixel forward-biases the AZ junction, yet the clamp was
       optional and the depth of the over-range read was open.
     - serious
     - Column clamp is part of the channel. The over-range read pulls the
       photodiode to ground through a 10 kOhm bench resistor at every corner.
     - row ``gate_floor``; column bench ``clamp_v`` and ``clamp_leak_na``
   * - S4
     - settle_us had no valid final value. SHS at tA + 2.0 us and AZ closing at
       tA + 2.2 us leave no settled output to compare with.
     - serious
     - The channel bench stops the clock for 2 us after SHS of the 80 mV read,
       takes the final value at the end of that pause and uses a band of 0.1 %
       of the output step.
     - row ``settling`` (channel bench)
   * - S5
     - A 10 us supply ramp can start the beta multiplier through its parasitic
       capacitance even with a dead start-up circuit.
     - serious
     - ondra_bias alone at every corner, with VDDA steady and the zero-current
       state forced by initial conditions, and with a 10 ms ramp.
     - rows ``bias_hold`` and ``bias_slow_ramp`` (bias_start bench)
   * - C1
     - The 80 mV read was 75.1 mV on the column at slow_cold, so the gain row
       never saw a full-range swing at the corner with the least headroom.
     - serious
     - Photocurrent of the third read from 9.4 to 10.5 nA (83.8 mV at
       slow_cold). The channel bench stops with an error when its largest
       normal read is under 80 mV.
     - row ``cds_gain`` (channel bench at every corner)
   * - C2
     - Settling read 2.028 us at ff, 125 C, 1.98 V, high resistors and caps,
       VDDPIX 3.6 V: the constant-gm bias set gm1 to 119.6 uS, inversely to
       the high resistor, while the high capacitors loaded the output.
     - serious
     - The core's pMOS units at 0.8 of a load unit, so the amplifier runs at
       13.8 uA: gm1 133 uS and settling 1.964 us at that crossing (crossings
       run, extracted amplifier). Three recorded attempts with a shorter bias
       resistor broke the supply ramp first (design notes). The higher
       current costs headroom at ss, 125 C, 1.62 V with low resistors (C9).
     - row ``settling`` at every crossing, ``make crossings``
       (doc/crossings.rst)
   * - C3
     - The AZ kick was 5.2 mV at tt and 6.1 mV at fast_hot against the 5 mV of
       the gain-error budget.
     - minor
     - AZ switch of W=0.7 after three recorded attempts (design notes). Its
       R_on of up to 4.9 kOhm leaves the reset phase margin above 80 degrees.
     - row ``az_kick`` (channel bench), ``kick_mv`` of the read bench
   * - C4
     - The p-well junction was a MIM capacitor inside the channel netlist, a
       device that no layout holds.
     - minor
     - Both well junctions moved into the bench include benches/wells.sp,
       sized from the drawn wells. The kit's pw2dn diode is numerically
       unusable there, so that junction is a diode of its own with the kit's
       capacitance parameters and no current (design notes).
     - every bench that runs the amplifier
   * - C5
     - No mismatch run covered the gain, although the Cin/Cf ratio, the kick
       and the loop gain all move with matching.
     - serious
     - Read bench: the amplifier with its bias, the column from a source
       through the follower's resistance, AZ through a level shifter, reads of
       10 and 80 mV, 30 fixed-seed samples at tt.
     - rows ``mismatch_gain`` and ``mismatch_gain_sigma`` (read bench)
   * - C6
     - ramp_stability read 1.85 mV at ss, -40 C, 1.62 V, low resistors and
       caps, VDDPIX 3.6 V and VDDPIX first: the fast-start replica's plain
       mirror sink ran at VDS = VBP and left VBP 3 to 4 mV off the core.
     - serious
     - The replica's sink is a copy of the core's degenerated 4x side, at
       the core's VDS at every VDDA (third of three recorded attempts), at
       the core's own current: 0.87 mV there. The sink's channel charge lands
       on VBP as it lets go, which costs 1.03 mV at ff, -40 C, 1.98 V with
       high resistors, where the plain mirror read 0.34 mV; that crossing is
       open in signoff/pending after two more recorded attempts (design
       notes).
     - row ``ramp_stability`` at every crossing and CI corner
   * - C7
     - The level shifters' edges read 184.6 and 90.5 ns at ss, -40 C, 1.62 V
       and 195.1 and 95.3 ns at ff, -40 C, 1.98 V, both with low resistors,
       against 200 and 100 ns. The window had been centred on the CI corners,
       where resistor and transistor move the same way.
     - serious
     - Edge resistors lengthened by about a fifth, rup 59 um and rdn 29 um.
     - rows ``lshift_rise`` and ``lshift_fall`` at every crossing and CI
       corner
   * - C8
     - gate_floor fell to -0.044 V at ss, -40 C, 1.62 V, low resistors,
       VDDPIX 3.6 V, 0.34 V lower than at any CI corner, with no stated
       cause.
     - minor
     - Cause found and stated in the design notes: the higher pixel rail
       resets the column 0.5 V higher, the over-range read steps it 0.49 V
       further down to the clamp, and with OUT at its 1.62 V ceiling the gate
       follows that step through Cin. The row meets -0.3 V; nothing changed.
     - row ``gate_floor`` at every crossing and CI corner
   * - C9
     - At ss, 125 C, 1.62 V with low resistors, top_gain read 47.4 dB
       against 57 dB, the 80 mV read's gain 3.9037, and ramp_stability
       4.75 mV. The constant-gm
       bias runs the amplifier at 23 uA there, which leaves the pMOS cascode
       in triode at the top of the read; and the bias core settles slowly
       after the supply ramp.
     - serious
     - Five attempts on VCP and the cascode reached 54.1 dB, and a load and
       cascode twice as wide reached 61.2 dB but slowed settling at ff,
       125 C, 1.98 V with high resistors to 2.024 us (design notes). M1 is
       now 40 um2, which lowers the rest level by 70 mV at that crossing and
       raises gm1 at the same current. The ramp drift was cured earlier by
       the fast start's series switch.
     - rows ``top_gain``, ``large_read_gain`` and ``settling`` of
       signoff/ondra_edges.toml in CI, and ``top_gain``, ``cds_gain`` and
       ``ramp_stability`` of the crossings configuration
   * - L1
     - signoff renumbers the devices of an extracted netlist, so the loop
       deck's ``@m`` probes of gm1 stop every run on the drawn amplifier.
     - serious
     - Loop gain from the closed loop's two-port at the gate and OUT, with one
       current injection at each. No bench reads a device parameter.
     - rows ``dc_gain``, ``stability``, ``top_gain`` and ``amp_dc_gain`` on the
       extracted amplifier
   * - L2
     - With M1's body on VSS, pwell_rejection rises to 7 to 12 dB, so that
       ratio cannot catch the slip.
     - serious
     - Row ``body_shift``: the rest level with PW at -0.8 V against 0 V, at
       least 0.1 V. The body fault is planted in the schematic and the layout
       script together.
     - row ``body_shift`` (pwell bench) and fault ``m1_body_vss``
   * - L3
     - Magic extracts a MIM unit with its top plate first and netgen does not
       exchange MIM terminals, so the gate written second fails LVS.
     - serious
     - The gate is the first terminal of all five units in the schematic, and
       the top plates are on the gate in the layout.
     - ``lvs`` of ondra_amp, fault ``no_deep_nwell``
   * - L4
     - model_gain compares the model with a transistor read of the same
       netlist, so a circuit slip moves both and cannot fail it.
     - serious
     - The model reads Cin and Cf from the netlist and prints its own CDS gain,
       held at 3.92 to 4.08 by a row of the project's own.
     - row ``model_cds_gain`` and the fault ``cin_unit_narrow``, which takes
       it to 3.904 at tt while ``model_gain`` stays met
   * - L5
     - Without the kick's residue at SHR the model cannot agree within 0.5 %
       on a 10 mV read.
     - serious
     - The model carries the residue from the kick of its transistor read and
       its own closed-loop response, and is compared at 10, 40 and 80 mV. A
       single pole left the residue at a third of the transistors' (design
       notes), so the response is that of a network of the gate, OUT and the
       column, driven by the read's AZH waveform.
     - row ``model_gain`` at every corner
   * - M1
     - The AZH overlap feed of the kick with its sign flipped passed every
       test, since every test network had no overlap capacitance. At tt the
       residue fell from 0.119 to 0.006 mV and model_gain rose to 0.31 %,
       still met.
     - serious
     - A test of a falling AZH through the overlap, with its residue known
       for a single pole.
     - tests/test_model.py
   * - M2
     - The disturbance error divided by the gain squared passed every test,
       because the only test of its size used a gain of 1. The 30 mV error at
       tt fell from 5832 to 1461 uV, and the stretch figure did not move.
     - serious
     - The slow-burst test repeated with a gain of 4.
     - tests/test_model.py
   * - M3
     - The p-well's capacitive paths were not pinned. Their columns swapped in
       the block run's parser, or the gate feed's sign flipped, moved the
       stretch figure at tt from 36.4 % to 39.9 % or 41.7 %.
     - minor
     - A test of the gate feed's size and sign, and the parser test reads
       every capacitance column.
     - tests/test_model.py
   * - M4
     - The network built from the block runs had no test, so counting Cf
       twice in OUT's load passed, and at fast_hot it even agreed better with
       the transistors.
     - minor
     - A test of the network built from a block log.
     - tests/test_model.py
   * - M5
     - The read rows were printed to six figures, which puts 10 uV steps on
       column levels near 1.5 V. At fast_hot model_gain read 0.071 % where it
       was 0.107 %.
     - minor
     - The read deck prints the SHR-to-SHS differences, taken in ngspice.
     - model bench, ``model_gain`` at every corner
   * - M6
     - The model's kick residue is low against the transistors', by 14 % at
       tt and 39 % at fast_hot.
     - minor
     - None. At fast_hot it is 0.11 % of gain on a 10 mV read, inside the
       0.5 % band. The shortfall is stated in the model's module.
     - model bench, ``residue_mv`` and ``read_residue_mv``
   * - M7
     - kT/C was printed at the gate, beside noise and offset at the column.
     - minor
     - Printed at the column, times Ctot / Cin.
     - model bench, ``ktc_uv``
   * - M8
     - The model's Cin and Cf are the netlist's MIM units plus the wiring that
       the block run measures, so they equal the block run's. The netlist only
       bounds them to 10 %, while the row's text said "read from the netlist".
     - minor
     - The row's text and doc/model.rst say what is used. The narrow Cin unit
       is caught, because the block run measures it.
     - row ``model_cds_gain`` and its fault
   * - D1
     - IBN is a current. Strapped across eight column slices, the amplifiers'
       diodes share the bias's 1.4 uA, each replica gets 0.18 uA, VCN falls
       by about 0.25 V and M1 loses its VDS in every column.
     - serious
     - Open until the array is built. No current line may cross the array,
       so the replica is fed inside each slice or VCN is made once and
       strapped.
     - the array's gain and settling rows, not built yet (signoff/pending)
   * - D2
     - A headroom fix that lowers gm1 to the old 120 uS floor misses settling
       at ff, 125 C, 1.98 V with high resistors, which read 2.067 us at
       119 uS.
     - serious
     - The fix (a 40 um2 M1) raises gm1 there from 133 to 165 uS at the same
       current, and was judged on settling at that crossing first.
     - row ``settling`` of signoff/ondra_edges.toml, whose corners are the
       two binding crossings
   * - D3
     - A configuration at the binding crossings that reran the whole-channel
       transient would add about 30 CPU-minutes to CI.
     - serious
     - The read bench prints settle_us (AZ held open 2 us after its 80 mV
       read) and gm1 at OUT, and ondra_edges runs the read and loop benches
       only.
     - the time of each configuration that .ci/run prints
   * - D4
     - In standby with the bias core stopped and its start-up armed, VBP sits
       low, OUT and the gate go to VDDA and M1 sees 2.78 V gate to body at
       fast_hot.
     - serious
     - Open until the array is built: a sleep device in each slice holds
       OUT, and so the gate, at VSS.
     - the array's gate-stress row, not built yet (signoff/pending)
   * - D5
     - The az inverter in the channel and the lshift bench's buffers are kit
       cells with no layout of the project's, so their rows stay labelled
       "on the schematic" with every analog block drawn.
     - minor
     - Those kit cells take the kit's layout, extracted (parasitics "c"), in
       signoff/ondra.toml. Only the benches that hold the synthesised
       sequencer (channel, ramp) still run a netlist of kit cells.
     - the sign-off table's labels and its Source column
   * - E1
     - The datasheet left out four conditions: the replica's gate-to-body
       voltage, the ideal reference behind load_current, start-up after a
       supply dip and the 10 us of the supply ramps.
     - minor
     - Each stated in the datasheet and README.
     - the datasheet's text, no row
