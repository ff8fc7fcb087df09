Design notes
============

Every design failure met while building the channel, with its cause and fix.
Figures are from schematic runs (``signoff sim``) unless a note says otherwise.

Column amplifier and bias
-------------------------

Loop probe read a device parameter
   The phase-margin probe cancelled gm1 with a bench source fed from the
   ``@m`` value of M1. An extracted netlist has its devices renumbered, so that
   deck stops with an error on the drawn amplifier. The loop gain now comes
   from two current injections, one into the gate and one into OUT. The
   inverse of their 2x2 impedance matrix gives the admittances, whose
   reciprocal part is the feedback network and whose non-reciprocal part is
   the amplifier's transadmittance. The return ratio of that transadmittance
   is the loop gain. On the schematic the two methods agree: phase margins of
   86.36 to 98.36 against 86.99 to 98.68 degrees at tt (86.82 to 98.12 against
   87.42 to 98.44 at slow_cold, 85.20 to 98.48 against 85.86 to 98.81 at
   fast_hot), reset crossovers within 1.6 %, and a low-frequency loop gain
   equal to the open-loop DC gain to 0.01 dB.

Loop probe ill-conditioned at DC
   The phase-margin probe cancels gm1 in AC and injects a test current at the
   drain of M1. A 0.1 % error in the cancelled gm moved the DC gain from 58.6 dB
   to 53 or 75 dB. DC gain and top gain now come from open-loop runs, and the
   probe is used only near the crossover.

Replica at the density of M1 left M1 at the edge of saturation
   With the replica at M1's current density, M1 had a VDS of 0.17 V and the DC
   gain was 62 dB. A replica about eight times denser raises VCN, which gives M1
   0.36 V at tt and 78 dB of gain.

Long thin pfet_01v8 aborts at ss
   A pfet_01v8 of W=0.42 L=20 stops the simulation at the ss corner with a BSIM
   error (Pclm not positive). Two L=8 devices in series replace it.

Start-up device kept drawing current
   The start-up pull-up had its gate at VSS and drew 0.7 uA after start. Its gate
   now sits on the nMOS bias line, so it draws 21 nA at tt and 149 nA at
   fast_hot (operating point of the bias_start deck).

Supply-source current drifts after alter
   The branch current of a 0 V source drifted by 10 % after ``alter`` of a PWL
   source, while every device current stayed put. The bias benches read current
   as the drop across the beta-multiplier resistor instead.

A 1 TOhm aid cannot hold the gate at 125 C
   In the open-loop AC decks, leakage at 125 C pulled OUT to the rail through
   the 1 TOhm DC aid alone. A 1 GH inductor from OUT to the gate now holds the
   operating point, and is open at every frequency of interest.

Bias tracked VDDA on a slow ramp
   IBN settled 530 us after the 90 % point of a 10 ms VDDA ramp, because the
   nMOS mirror had too little output resistance. Its length went from 2 to 4 um.
   With the later changes to the bias it now settles 100 us after the 90 % point
   at slow_cold and before it at tt and fast_hot (bias_start bench in the
   sign-off run).

AZ switch kick
   An AZ switch of W=2 kicked OUT by 13 mV at slow_cold and 21 mV at fast_hot.
   W=1 gave 7.5 and 10.7 mV with R_on of 3.1 kOhm (first-cut amplifier
   bench with a hard AZ edge). In the channel, behind the level shifter's soft
   edge, W=1 still kicked by 5.2 mV at tt and 6.1 mV at fast_hot, above the
   5 mV in the gain-error budget. We made three attempts, each run in the read
   bench (schematic, tt, with W=1 unless stated):

   1. A slower opening edge. With the shifter's pull-down resistor 2, 4 and 8
      times longer, the kick fell from 5.18 to 4.22, 2.91 and 1.25 mV, but the
      gain of the 10 mV read rose from 4.014 to 4.038, 4.106 and 4.222. The
      tail of the slow edge reaches SHR, so the kick is no longer settled
      there. Rejected.
   2. A half-size dummy on the gate node, driven by the shifter's plain
      output. The kick fell only to 4.82 mV, because that output switches
      about 100 ns before OUT_N, so the dummy draws its channel charge while
      the main switch still conducts and the loop refills it. Rejected.
   3. A narrower switch. At W=0.7 the kick is 3.78 mV at tt and 4.53 mV at
      fast_hot, and R_on is 4.5 to 4.9 kOhm (loop bench). Its pole with the
      1.3 pF gate node then lies near 27 MHz at slow_cold, four times the
      6.7 MHz reset crossover, and the reset phase margin fell by 2 degrees to
      83 to 85 degrees. Adopted. The plan's 4 kOhm bound on R_on was there to
      keep that pole above 30 MHz, and the phase margin shows the loop does not
      need it.

   With the extracted core the channel bench reads 4.09 mV at tt, 3.34 mV at
   slow_cold and 4.86 mV at fast_hot (signoff sim, extracted amplifier).

Bias noise reached the input almost unfiltered
   The load pMOS of the amplifier and the bottom devices of the column load
   refer a noise voltage on their gates to the input nearly 1:1. Giving the
   amplifier and the column their own mirror paths still left about 290 uV
   from VBP and 140 uV from VBNC (noise bench, schematic, tt). VBP now goes
   through 200 kOhm and 20 pF, VBNC through 100 kOhm and 5 pF, and the core
   carries twice its former current.

Start-up kick lost behind the VBP filter
   With the filter in place and the kick still on the core node, the bias did
   not start at slow_cold. The kick now pulls the filtered VBP line.

Filtered lines too slow after start
   The 4 us filter let VBP lag the core after a supply ramp, and with VDDPIX
   first the gate of M1 reached 2.07 V against its bulk. A timer now holds a
   replica of the core's output branch, at four times its current, on VBP for
   a few microseconds after the kick, and shorts the VBNC resistor. The timer
   capacitor went from 1 to 3 pF, and VBNC from 2 to 5 pF, because VBNC was
   still 1.8 % off 1.5 us after the ramp.

Fast-start switches disturbed VBP
   A transmission gate for the replica's diode leaked 7 nA into VBP through its
   pMOS half at fast_hot, so the diode switch is an nMOS alone. A replica sink
   released together with the diode pulled VBP down by 10 mV, so the sink now
   turns off one gate delay earlier.

VBP lagged a rising VDDA after the fast start
   The VBP line carries about 70 fF to ground, which the 200 kOhm filter
   resistor must charge while VDDA rises. On a 10 us ramp that is a lag of
   about 3 mV, which then decays with the 4 us filter. With VDDPIX first the
   fast start ends 3 us before VDDA stops, and the read 5 us after the ramp
   moved by 3.6 mV in its quiet microsecond at fast_hot (ramp bench,
   schematic). A second timer now keeps a switch across the VBP resistor, and
   the VBNC bypass, closed for a few microseconds after the fast start. At
   2 us the switch still opened before the ramp ended (1.05 mV), so its timer
   current was cut by a longer charging device. The ramp bench now reads at
   most 0.19 mV at fast_hot (signoff run, schematic).

Replica sink left VBP off the core at low VDDA
   At ss, -40 C, 1.62 V with low resistors and VDDPIX first, the output moved
   by 1.83 mV in the reset microsecond after the supply ramp (ramp bench,
   crossings configuration, extracted amplifier), against 1 mV. The fast-start
   replica held VBP 3 to 4 mV above the core when it let go, 0.3 us after
   VDDA stopped, and the core with the 20 pF filter attached then took about
   0.5 us to settle. The replica's sink was a plain mirror of the 1x core side,
   so it ran at VDS = VBP, which is only 0.41 V at that corner, against about
   0.7 V in the core. We recorded three attempts at that corner, each on the
   VDDPIX-first half of the ramp deck run on its own with ngspice:

   #. Replica at twice its size, 22 uA: 2.52 mV. The offset is a matching
      error and did not shrink.
   #. Filter of 400 kOhm and 10 pF, with the doubled replica and the bias
      resistor at l=15: 3.86 mV. The faster timer let go 0.2 us earlier,
      while the replica still lagged.
   #. Sink made a copy of the core's 4x side, with its own degeneration
      resistor, so it sees the core's VDS at every VDDA: 0.41 mV. This is the
      circuit's principle now; its size changed later, as follows.

   That copy ran at twice the core's current, eight 4x units over two
   resistors, and held four times the gate area of the plain mirror, which
   had a price. At tt the fast start lets go at 20.53 us, while VDDA is still
   rising, and the sink's channel charge pulled VBP down by about 2 mV as it
   turned off. VBP pulled the core's diode through the filter resistor, nb
   rose by 4.6 mV and the core took microseconds to recover, so the output
   moved by 0.75 mV in the quiet microsecond against 0.09 mV with the plain
   mirror (ramp bench at tt, VDDPIX first, extracted amplifier, both with the
   11 uA amplifier of that time). At ff, -40 C, 1.98 V with high resistors,
   where the core runs at its lowest current and recovers slowest, the same
   charge cost 2.21 mV (2.40 mV with the present amplifier current,
   crossings run of commit b98a64f) against 0.34 mV with the plain mirror,
   so the copy had moved the miss from one crossing to another. Two attempts
   followed, on the ramp bench at that crossing with VDDPIX 3.0 V (extracted
   amplifier, 13.8 uA bias):

   #. The copy at the core's own current, four 4x units over one resistor
      and two diode units, with half the gate area: 1.03 mV, and 0.87 mV at
      ss, -40 C, 1.62 V with low resistors, 0.21 mV at tt. This is the
      circuit now.
   #. Three 4x units over a resistor of l=22.67 and a diode of three
      quarters: 4.51 mV, and 4.87 mV at ss, -40 C, 1.62 V with low resistors.
      A resistor of another length is no copy of the core's, whose ends do
      not scale, so VBP sat off the core again.

   Those two attempts left 1.03 mV at ff, -40 C with high resistors, and the
   next entry has the release that cured it.

Fast start let go off the core at ss, 125 C and on VBP at ff, -40 C
   With VDDPIX first, ramp_stability read 4.75 mV at ss, 125 C, 1.62 V with
   low resistors and VDDPIX 3.6 V, and 1.03 mV at ff, -40 C, 1.98 V with high
   resistors and VDDPIX 3.0 V (ramp bench with those crossings added to
   signoff/ondra.toml, extracted amplifier). Traces of the bias nodes in the
   VDDPIX-first half of the deck, run on its own with ngspice, showed two
   causes.

   At ss and 125 C the core starts only once VDDA is near 1.1 V, with nb near
   0.8 V. The nMOS switch that tied the replica sink's gate to nb could hardly
   pass it while VDDA was 1.2 to 1.3 V, so the sink's gate sat 0.13 to 0.19 V
   short and VBP 29 to 74 mV above the core. The fast start let go with VBP
   still 29 mV off, and the core's diode node, which its positive feedback
   makes slow, took about 0.8 us to pull the 20 pF of VBP back. At ff and
   -40 C the sink's gate was pulled down after the diode had opened, so the
   sink kept drawing from VBP (1.4 mV) and the switch from nb dipped nb by
   8 mV.

   Six variants were screened first on that half of the deck with ngspice
   alone. Halving the timer current cured ss at 125 C (0.21 mV) but moved the
   release at ff, -40 C into the amplify microsecond (0.80 mV), since the
   timer follows the core's current, which differs 2.5 times between the two
   crossings. Two attempts were then recorded on the ramp bench at both
   crossings:

   #. The sink's gate comes from a copy of the core's 1x side, with no switch
      from nb, and the whole replica sits on its own node behind one nMOS
      series switch (W=2) that opens on the same edge as the diode, so the
      replica's channel charge stays off VBP: 0.831 and 0.190 mV.
   #. As the first, with the replica at twice the core's current (two 4x
      copies with their own resistors), a series switch of W=4 for less drop
      on a rising VDDA, and a half-size dummy on VBP that takes back the
      switch's own charge (0.4 mV at ff, -40 C without it): 0.613 and
      0.180 mV. This is the circuit now.

   With it the ramp bench reads 0.041 mV at tt, 0.106 mV at slow_cold and
   0.222 mV at fast_hot, against 0.213, 0.649 and 0.243 mV before, and
   0.094 mV at ss, -40 C, 1.62 V with low resistors. The bias starts 0.19 us
   sooner at slow_cold. The loop bench at slow_cold did not move, and at
   fast_hot gm1 read 177.44 against 177.45 uS, because VBP now sits 33 uV
   below the core's diode instead of 48 uV (fewer off devices leak from it).
   The whole crossings run of the change is in doc/crossings.rst.

Settling at fast, hot, 1.98 V with high resistors
   Settling read 2.067 us at ff, 125 C, 1.98 V, high resistors and caps and
   VDDPIX 3.6 V (channel bench, crossings configuration, extracted
   amplifier), because the constant-gm bias sets gm1 to 119 uS there, inversely
   to the high resistor, while the high capacitors load the output. The
   settling time goes as about 0.84 us plus 146 us*uS over gm1, so it needs
   gm1 of about 130 uS. The first three attempts moved the bias resistor from
   l=17 to l=15 (gm1 135 uS, settling 1.923 us), and each broke the supply
   ramp at ss, -40 C, 1.62 V with low resistors, where the faster timer let
   the fast start go 0.1 to 0.2 us after VDDA stopped (ramp_stability on the
   VDDPIX-first half of the ramp deck):

   #. l=15 alone: 5.24 mV with the old replica sink, 4.41 mV with the copied
      one.
   #. l=15 with a 4 pF fast-start timer: 4.46 mV, the release now fell inside
      the quiet microsecond.
   #. l=15 with the replica held through the settling phase: 3.24 mV. The
      core itself then drifted 2.4 mV in the quiet microsecond.

   The fourth attempt left the core, its resistor and its timer current alone
   and raised the share of the amplifier instead. The core's pMOS units, the
   replica's diode units, the timer copy and the column references are now 0.8
   of their former width, so every W=8 load unit on VBP runs 1.25 times denser
   than the core: the amplifier takes 13.8 uA instead of 11 uA, and gm1 reads
   166 uS at tt, 152 uS at slow_cold and 152 uS at ss, -40 C, 1.62 V with high
   resistors (loop bench), and 133 uS at the crossing itself, where settling
   is now 1.964 us (crossings run, extracted amplifier). This leaves the
   plan's design point of gm1 near 150 uS at 10 to 12 uA. The price is
   headroom at ss, 125 C, 1.62 V with low resistors (next note). The
   sign-off of commit a2489dc (amplifier extracted) met every row and read a
   power of 94.9 uW at tt, pwell_rejection of 2.34 dB at fast_hot and
   top_gain of 71.1 dB at slow_cold, where the earlier README table, on
   schematics with the 11 uA amplifier, had read 90.1 uW, 2.44 dB and
   74.2 dB.

Top of the read at ss, 125 C, 1.62 V with low resistors
   top_gain read 47.4 dB against 57 dB at ss, 125 C, 1.62 V with low
   resistors and caps (loop bench, crossings configuration, extracted
   amplifier), and the 80 mV read's gain fell to 3.9037 there with VDDPIX at
   3.6 V. The constant-gm bias sets the current inversely to the mobility and
   to the square of the resistor, so hot devices with low-resistance poly run
   the amplifier at 23 uA, 1.67 times its current at tt. A scratch copy of the
   loop deck that prints the devices' operating points (schematic amplifier)
   read, with the output at the top of the read: OUT 1.212 V, so 0.408 V to
   VDDA; the load at VSD 0.245 V against a VDSAT of 0.171 V; the cascode at
   VSD 0.163 V against 0.180 V, in triode. pMOS VT is 0.89 V there. In strong
   inversion the cascode's margin is set by VCP, and the two margins together
   by the headroom less both VDSATs, which is 0.057 V. The attempts, each on
   the loop deck at that corner (schematic amplifier, 13.8 uA bias):

   #. VCP diode of W=1.5 instead of 1, raising VCP: 50.4 dB, and dc_gain
      fell to 67 to 71 dB over the four corners run, from 71.7 to 75.7 dB,
      as the load lost its margin.
   #. VCP diode of W=2: 50.5 dB.
   #. Cascode at L=0.5, for a lower VDSAT: 45.3 dB, because the lower VSG
      pulls its source down and the margin goes to the load.
   #. Cascode at L=0.5 with the VCP diode at W=1.5: 50.2 dB.
   #. Cascode at L=0.5 with the VCP diode at W=2: 54.1 dB, and dc_gain fell
      to 68.5 dB at the same corner and 70.1 dB at ss, -40 C.

   With the 11 uA amplifier of the previous bias the row read 54.4 dB there
   and the gain 3.9473, so that crossing missed top_gain before the bias
   change too. Raising the load's current for settling at ff, 125 C with high
   resistors and keeping headroom at ss, 125 C with low resistors pull the
   same current in opposite directions, which the constant-gm core cannot
   satisfy at 1.62 V. We then tried the two levers of the plan's headroom
   section and found a third. Each was judged first on settling at ff,
   125 C, 1.98 V with high resistors and VDDPIX 3.6 V, where the channel
   bench read 1.925 us with the circuit unchanged (schematic amplifier).

   #. Load and cascode twice as wide (M3 units W=16, M4 W=64 nf=8), with
      every pMOS on the bias's VBP and core lines twice as wide so that the
      currents stay. On the loop deck at ss, 125 C with low resistors the
      top of the read gave 50.1 dB with the VCP diode as it was, 57.8 dB with
      the diode at W=1.5, 61.2 dB at W=2 and 61.1 dB at W=2.5 (dc_gain then
      fell to 70.4 dB). At W=2 the channel's worst gain at ss, 125 C, 1.62 V
      with VDDPIX 3.6 V rose to 3.9657, but settling at ff, 125 C, 1.98 V
      with high resistors rose to 2.024 us (channel bench, schematic
      amplifier). The doubled core runs VBP at a smaller overdrive, and the
      column reference's narrow pMOS units (W=2.72) stopped tracking the
      W=12.8 core units: the column load fell from 3.99 to 3.09 uA at that
      crossing (column bench). The slower pixel follower then set the
      channel's tail, and at tA + 1.8 us the column was still 0.12 mV from
      its final level against 0.06 mV (waveforms of both channel runs).
      Rejected.
   #. Load and cascode 2.5 times as wide, VCP diode at W=2.5: 64.0 dB, and
      settling 2.049 us at the same crossing. Rejected for the same reason.
   #. M1 of 40 um2 (W=20 L=2 nf=4) instead of 20 um2, with the bias and the
      load unchanged. M1 runs in moderate inversion, so at the same current
      its gate-source voltage falls, and with it the output's rest level:
      0.821 V instead of 0.892 V at ss, 125 C, 1.62 V with low resistors.
      The load and cascode keep 55 and 79 mV above their VDSAT at the top of
      the read, and the row reads 63.3 dB there (loop deck, schematic
      amplifier). gm1 rises at the same current, to 165 uS from 133 uS at
      ff, 125 C, 1.98 V with high resistors, which more than pays for the
      gate capacitance that M1 adds. On that crossing the channel settled in
      1.839 us, and the 80 mV read's gain at ss, 125 C with VDDPIX 3.6 V
      was 3.9755 (channel bench, schematic amplifier). The rest level falls
      to 0.737 V at ff, 125 C, 1.98 V, where M1 and M2 keep 0.39 and 0.34 V.
      A 32 um2 M1 gave only 58.5 dB. This is the circuit now.

   With the 40 um2 M1 drawn, signoff/ondra_edges.toml reads top_gain
   63.2 dB, dc_gain 73.6 dB and settling 1.56 us at the binding crossings
   (read and loop benches, extracted amplifier). pwell_rejection rose to
   2.41 dB at fast_hot, the read noise stayed at 177 uV and the lowest phase
   margin is 77.6 degrees at the CI corners (signoff sim of those benches,
   extracted amplifier).

Output drift after the supply ramp at ss, 125 C, 1.62 V with low resistors
   ramp_stability read 5.50 mV against 1 mV at ss, 125 C, 1.62 V with low
   resistors and VDDPIX 3.6 V, VDDPIX first, in the reset microsecond (ramp
   bench, crossings configuration, extracted amplifier; 4.88 mV with the
   11 uA bias, 4.75 mV with the present replica of the note above). The
   VDDPIX-first half of the deck, rerun with the bias nodes saved (extracted
   amplifier, before the replica was halved), shows the fast start letting
   go at 19.6 us, 1.4 us before VDDA stops, and the core's diode line nb
   still rising by 13 mV in the 2 us after VDDA has stopped. VBP follows,
   and the output's rest level with it, by 5.5 mV across the quiet
   microsecond. Why the core settles so slowly at that crossing has not been
   found yet, no fix has been tried, and the row stays in signoff/pending
   for that crossing.

Column load current 5 % low
   A plain mirror from the core left the column load 5 % under 4 uA, because
   its bottom devices saw a different VDS. The reference is now a 1:1 copy of
   the whole cascoded load, and the column bench reads 3.98 uA at tt
   (sign-off run).

VCN decoupling raised the gate stress on a supply ramp
   A 0.5 pF capacitor on VCN, meant to keep OUT off VCN through the Cgd of M2,
   let the gate of M1 rise above 1.98 V against PW during the supply ramp.
   Without it the ramp bench reads 1.75 V in both supply orders.

Kit p-well diode moved PW in every run
   The kit's pw2dn diode, tried again in the benches with the drawn well size,
   still fails. Its series resistance is a few picoohms, so its current is
   round-off noise. In the read bench at tt the operating point put PW at
   -0.823 V instead of -0.800 V, the transient then held it at -0.800 V with
   a 5 ns step and at -0.841 V with a 2 ns step, and two equal reads kicked
   by -6.1 and -4.3 mV. A channel run at each CI corner had not finished
   after 17 minutes, against 6 minutes without it. The bench include
   benches/wells.sp therefore carries that junction as a diode of its own
   with the kit's pw2dn capacitance parameters and no series resistance or
   current (first as a capacitor written as an expression, see the supply
   ramp below). The substrate junction stays the kit's ps2dn diode, which
   sits between two supplies.

Drawn blocks
------------

Bias row with a floor taken from the old input device
   The bias's own row first held the amplifier's current between 10 and
   25 uA, the floor being the current that the plan gave for 120 uS of gm1.
   The drawn bias gave 8.63 uA at slow_cold, on the extraction and on the
   schematic alike (bias_load bench), so the row missed although nothing was
   wrong with the bias. The floor had been carried over from the 20 um2 M1
   without a run. A probe of the 40 um2 M1 with its p-well at -0.8 V needs
   7.7 uA for 120 uS at fast_hot, 5.9 uA at tt and 4.9 uA at slow_cold (DC
   sweep at each corner), so the floor is now 8 uA, the worst of the three.

Common centroid of unequal units
   The plan split the core's 4x side into pairs of W=2 units, so that the
   1:4 pair could share one unit size. At L=4 the kit's width bins give one
   W=4 device 6 to 12 % more current than two W=2 devices at tt, and with
   the split the amplifier's current fell from 12.45 to 11.23 uA at tt and
   from 8.63 to 7.49 uA at slow_cold (bias_load bench, schematic), which
   would have cost gm1 at the settling crossing. The pair keeps its own
   units, W=2 on the 1x side and W=4 on the 4x side, placed symmetrically
   about the centre (D B A B B A B D).

Extracted bias starts later
   On its extraction the bias's core starts about 0.6 us later at tt, and the
   fast start lets go at 10.35 us instead of 9.41 us on a 10 us ramp
   (bias_load deck, extracted against schematic). About a third of the delay
   is the start-up node's 9.7 fF of wiring, and most of the rest is nb's
   coupling to VDDA and vbp_core. The timers also charge about 4.6 % more
   capacitance (next note). The startup row went from 0.913 to 1.389 us at
   slow_cold and ramp_stability reads 0.248 mV at tt (sign-off run, every
   analog block extracted), both well inside their limits.

MIM units carry extra wiring capacitance in the extraction
   Magic's extraction appears to count the metal4 over a MIM unit's top
   plate as coupled to the metal3 bottom plate, although the top plate, on
   the metal4's own net, lies between them. A bare 22 x 22 um cap_mim_m3_1 from
   the kit's generator, extracted alone, carries 43.1 fF from top to bottom
   plate besides the device, about 0.09 fF/um2 or 4.6 % of the unit. It
   loads the bias's timers by that much and the level shifter's OUT_N by
   about 4 %. The amplifier's Cin and Cf units are all the same size, so
   their ratio does not move. The rows are judged with it, and it is listed
   in signoff/pending.

Channel
-------

Largest read under 80 mV at slow_cold
   The third read of the channel bench was 85.8 mV at tt but 75.1 mV at
   slow_cold, where the photodiode node carries the most capacitance, so the
   gain row never saw an 80 mV swing there. The photocurrent went from 9.4 to
   10.5 nA, which gives 83.8 mV at slow_cold, 95.8 mV at tt and 108.3 mV at
   fast_hot (signoff sim, extracted amplifier), and the bench stops with an
   error when its largest normal read is under 80 mV.

Largest read under 80 mV again with the pixel drawn
   With the pixel taken from its extraction, the photodiode node carries the
   drawn reset drain, follower gate and wiring, and the third read fell to
   77.75 mV at slow_cold (88.0 mV at tt, 98.5 mV at fast_hot), so the bench
   stopped with its error. The photocurrent went from 10.5 to 11.5 nA, and
   the read is now 85.1 mV at slow_cold (channel bench, every analog block
   extracted).

Gate floor 0.34 V lower with VDDPIX at 3.6 V
   The over-range read's lowest gate voltage fell to -0.044 V at ss, -40 C,
   1.62 V with low resistors and VDDPIX 3.6 V, against 0.30 V or more at the
   CI corners. It meets -0.3 V, and the cause is the pixel rail, not the
   amplifier. A scratch copy of the channel deck with extra measures, at that
   corner with both pixel rails (extracted amplifier, with the 11 uA bias of
   that time), read:

   * VDDPIX 3.0 V: column after reset 1.520 V, over-range column floor
     0.593 V, lowest gate +0.338 V;
   * VDDPIX 3.6 V: column after reset 2.015 V, column floor 0.601 V, lowest
     gate -0.037 V.

   The clamp holds the floor near 0.6 V on either rail, but with VDDPIX at
   3.6 V the pixel resets the column 0.5 V higher, so the over-range read
   steps the column down by 1.41 V instead of 0.93 V. In both cases OUT hits
   its ceiling, VDDA of 1.62 V, after the first 0.18 V of input. From there
   the loop has no gain, and the gate follows the rest of the column step
   through Cin, divided by Cin + Cf + the gate's own capacitance. The extra
   0.49 V of step lowers the gate by 0.375 V, which is the difference seen.
   The gate is therefore lowest at 1.62 V, where OUT saturates soonest, with
   the highest pixel rail. gate_floor is a row of the crossings
   configuration, so ``make crossings`` reads it at every crossing.

Cascode node jittered in every transient with the kit's p-well diode
   With the kit's pw2dn diode on PW, the drain of M1 jittered by 15 mV and the
   output by up to 10 mV in every transient that also held a clock, even a clock
   wired to nothing. Removing that one diode removed the jitter, and a resistor
   in front of it did not help. The model carries a series resistance of
   picoohms, whose inner node is ill-conditioned on a node fed only through
   1 kOhm. The first read of the channel had gains from 3.50 to 4.61 because
   of this. The channel netlist then carried the junction as a MIM capacitor,
   which no layout holds, so the junction later moved into the benches' well
   include as a junction that carries the kit's capacitance parameters (see
   below).

Well capacitor stalled the supply ramp at slow_cold
   The p-well junction was first a capacitor written as an expression of
   v(DNW, PW). ngspice took steps of picoseconds through it while every
   supply was still at 0 V, and the ramp bench at slow_cold passed its
   20-minute time-out in its second supply order, both in the sign-off of
   the extracted channel and alone in ``signoff sim``. The junction is now a
   diode of its own with the kit's pw2dn capacitance parameters and no
   current. In an AC run of the junction alone beside the kit's diode, from
   a deck that the project does not keep, its small-signal capacitance
   equalled the kit diode's to four digits at ss, tt and ff, -40, 27 and
   125 C and 0 to 2.78 V of reverse bias, where the expression was within
   0.5 %. The signoff sim deck of the ramp bench at slow_cold, run directly
   in ngspice with signoff's start-up file, reached 1.5 us in 8 s, where
   with the expression it had reached 0.55 us after 4 minutes. ``signoff
   sim`` of that bench then ran in 6 minutes with every analog block
   extracted: startup read 1.388 us and gate_stress_ramp 1.764 V, as in the
   sign-off of b795669.

Simulator leakage on the photodiode
   ngspice's default gmin of 1 pS across every junction is a 3 pA leak on the
   photodiode at 3.3 V, which moved the column by 0.1 mV/us during a read and
   made the output drift beyond the 0.1 % settling band. The sign-off options set
   gmin to 1e-15.

Junction leakage limits the exposure at 125 C
   With AZ open, junction leakage on the gate node of M1 moves the output with
   nothing on the column to show for it. A dark run of the exposure deck at
   fast_hot, held for 300 us, moved the output by 1.6 mV in the first 50 us and
   by 9.1 mV in 300 us beyond what the column explains, about 32 mV per ms. A
   1 ms exposure is therefore out of reach at 125 C. At 50 us the error is 0.5 %
   of an 80 mV read, and the exposure bench reads gains of 4.001 to 4.028 over
   the corners (sign-off run).

Photodiode dark current spoiled the settling figure
   The channel bench first carried the kit's photodiode junction, so that an
   over-range read would stop near ground. At 125 C that junction leaks about
   100 pA, which moved the output by 68 mV in the 2 us clock stop at fast_hot
   and gave a settling time of 4.1 us, and the same drift stood in the ramp
   bench's quiet microsecond. The photodiode of the benches is now 10 fF and
   its photocurrent, and the over-range read pulls it to ground through a
   10 kOhm bench resistor.

Reset device leaked into the photodiode
   With the dark current gone, the 80 mV read at fast_hot still drifted by
   3 mV in the 2 us clock stop, and settling read 3.8 us. The reset pMOS of
   W=1 L=0.5 leaked 6.7 pA into the photodiode with VSG at 0 at 125 C. At
   W=0.42 L=2 it leaks 0.3 pA.

Pixel junction stalled the transient
   A pw2nd_05v5 junction on the photodiode stopped the column bench at
   fast_hot after the over-range pulse.

Clamp too weak
   A clamp of W=4 L=1 let the column fall too low in an over-range read. At
   W=10 L=0.5 it holds the column near 1.2 V at fast_hot, and twice that width
   would gain only 40 mV while raising its leak during a normal read 1.7 times.

Level shifter
-------------

Edges too slow at slow_cold
   The first cut had rise times of 446 ns and fall times of 225 ns at
   slow_cold with 1.5 pF inside. The resistor and the capacitor both move with
   the corner (1.45 times together), and the ratio of a row line to the AZ gate
   load added 1.28 times. An internal 2.2 pF cut the load ratio to 1.21 and
   shorter resistors centred the window.

Edges too fast with low-resistance poly
   At the crossings with low resistors and caps at -40 C the shortest edges
   were 184.6 ns rising and 90.5 ns falling (ss, 1.62 V) and 195.1 ns and
   95.3 ns (ff, 1.98 V), against 200 and 100 ns. The window was centred on
   the CI corners alone, where slow_cold and fast_hot move resistor and
   transistor the same way. Both edge resistors went up by about a fifth
   (rup 51 to 59 um, rdn 24 to 29 um), which gives 211 and 107 ns at ss and
   223 and 113 ns at ff (lshift bench, crossings configuration, schematic)
   and 356 and 180 ns at slow_cold (lshift bench, schematic).

Bench passed with no VDDPIX
   toggle_fails read 0 with VDDPIX missing, because the test compares with the
   measured rail. Every edge now counts as failed when VDDPIX is below 1 V.

Sequencer
---------

Hold sampled one period late
   The first RTL sampled hold on the 2.8 us edge, so SHS came 1.0 to 1.2 us after
   the release instead of 1.2 to 1.4 us. The Icarus testbench caught it with six
   failures. The row now waits at the 2.6 us edge.

Kit cells missing from the sequencer netlist
   The sequencer netlist named kit cells that the sign-off harness did not bring
   into the channel deck, so ngspice stopped with an unknown subcircuit. The
   generated netlist now includes the kit's cell library inside the ondra_seq
   subcircuit, which keeps those definitions local.

Flip-flops took D at a falling clock edge
   At fast_hot the sequencer's flip-flops sometimes changed at a falling
   clock edge. In the channel bench AZ closed 100 ns early, and in the ramp
   bench the step counter ran ahead, so AZ opened 0.8 us early and closed
   inside the quiet microsecond (read as 23 mV of ringing). The result moved
   with the time step: a lone dfstp_1 failed with steps of up to 5 ns and
   passed with 1 ns, and the whole sequencer failed even at 1 ns. A likely
   cause is a time step across the edge in which both latches switch. With
   trtol=1 the sequencer runs exactly at both, so the channel and ramp benches
   set it, and both stop with an error when AZ does not close 0.2 us after
   SHS (2.2 us at the clock stop).

Model
-----

Kick residue of one pole was a third of the transistors'
   The first model took the residue at SHR as the measured kick times
   exp(-(t_SHR - t_open) / tau), with tau = 74.5 ns from gm, the load and the
   feedback factor. At tt it gave 0.042 mV, where the empty read showed
   0.173 mV at OUT (model decks at tt, extracted amplifier). That is 1.3 % of
   gain on a 10 mV read. Two things make the tail slower. AZH keeps falling
   with a time constant of about 68 ns after the switch opens and feeds the
   gate through the switch's overlap, and the column's 20 kOhm and 1.5 pF sit
   in the feedback network, so the loop's slow mode is 99 ns. The model now
   solves a network of the gate, OUT and the column driven by the read's AZH
   waveform, with the channel charge as one impulse at the switch's opening
   sized to the measured kick. It gives 0.119 mV against the transistors'
   0.138 mV of residue less the column's share (model bench at tt,
   residue_mv and read_residue_mv).

Noise plot named by a counter
   ``setplot noise1`` failed in the block deck, because ngspice numbers its
   plots across all analyses of the run. The deck takes the plot before the
   totals with ``setplot previous``.

Bias noise above its share of the budget
   The plan gave the bias 50 uV of the 170 uV read-noise budget. The noise
   bench's per-device spectra put it at 101 uV at fast_hot and 74 uV at tt
   and 27 C (make plots, noise_contributions.png, extracted amplifier). The
   pixel with the column load gives 127 uV against the plan's 99 uV (70 uV
   thermal with 50 uV of flicker from each). The total, 182 uV at fast_hot,
   still meets the 300 uV limit, so the bias and its filters are left as they
   are.
