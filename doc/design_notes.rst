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
   benches/wells.sp therefore carries that junction as a capacitor whose
   value follows the kit's pw2dn parameters with bias, corner and
   temperature. Its small-signal value is within 0.3 % of the kit diode's at
   -40, 27 and 125 C (81.8 fF at tt and 27 C with the planned size). The
   substrate junction stays the kit's ps2dn diode, which sits between two
   supplies.

Channel
-------

Largest read under 80 mV at slow_cold
   The third read of the channel bench was 85.8 mV at tt but 75.1 mV at
   slow_cold, where the photodiode node carries the most capacitance, so the
   gain row never saw an 80 mV swing there. The photocurrent went from 9.4 to
   10.5 nA, which gives 83.8 mV at slow_cold, 95.8 mV at tt and 108.3 mV at
   fast_hot (signoff sim, extracted amplifier), and the bench stops with an
   error when its largest normal read is under 80 mV.

Cascode node jittered in every transient with the kit's p-well diode
   With the kit's pw2dn diode on PW, the drain of M1 jittered by 15 mV and the
   output by up to 10 mV in every transient that also held a clock, even a clock
   wired to nothing. Removing that one diode removed the jitter, and a resistor
   in front of it did not help. The model carries a series resistance of
   picoohms, whose inner node is ill-conditioned on a node fed only through
   1 kOhm. The first read of the channel had gains from 3.50 to 4.61 because
   of this. The channel netlist then carried the junction as a MIM capacitor,
   which no layout holds, so the junction later moved into the benches' well
   include as a capacitor that follows the kit's junction parameters (see
   below).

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
