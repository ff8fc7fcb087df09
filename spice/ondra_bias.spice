* ondra_bias: constant-gm beta multiplier with start-up and filtered channel references

.subckt ondra_bias VDDA VSS VBP VCP IBN VBNC VCNC

* beta multiplier, 5.5 uA a branch at tt
* Each branch carries two pMOS units, which halves the core's noise power against one unit. A
* unit is 0.8 of an amplifier load unit, so every W=8 mirror on VBP runs 1.25 times denser than
* the core: the amplifier gets 13.8 uA, and gm1 stays above the 120 uS that settling needs with
* fast, hot devices and high-resistance poly.
xmp1a nb vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ 0.8 of an amplifier load unit
xmp1b nb vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as xmp1a
xmp2a vbp_core vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ core diode, as xmp1a
xmp2b vbp_core vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as xmp2a
xmn1a nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x side, unit 1 of 2, same unit as the sinks on nb
xmn1b nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x side, unit 2 of 2
xmn2a vbp_core nb rs VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x side, unit 1 of 4
xmn2b vbp_core nb rs VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x side, unit 2 of 4
xmn2c vbp_core nb rs VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x side, unit 3 of 4
xmn2d vbp_core nb rs VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x side, unit 4 of 4
xrb rs VSS VSS sky130_fd_pr__res_high_po_0p35 l=17 $ sets the branch current

* VBP filter
* The load gates refer a VBP noise voltage to the input almost 1:1, so every pMOS mirror outside
* the core takes VBP low-passed at 40 kHz.
xrf vbp_core VBP VSS sky130_fd_pr__res_high_po_0p35 l=196 $ 200 kOhm, 4 us with the 20 pF
xcf1 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=30 L=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5 pF to VDDA, low VT to stay inverted at the smallest VSG
xcf2 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=30 L=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5 pF
xcf3 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=30 L=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5 pF
xcf4 VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=30 L=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5 pF

* start-up
* The weak pull-up keeps drawing a small current after start. Its gate is on nb, so it is fully
* on in the zero-current state and throttled once the loop runs.
xms1a sm nb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, upper half
xms1b su nb sm VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, lower half
xms2 su nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ disarms the kick once nb is up
xms3 VBP su VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pMOS gate line down from the zero state

* low-voltage cascode reference for the amplifier load
xmn3 VCP nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one core unit, 2.7 uA
xmp3 VCP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dense diode, VCP one VDSAT below the load gate

* replica current of the amplifier, sunk from its IBN pin
xmn4 IBN nb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a core unit, 1.4 uA

* column load reference, a copy of the whole load at 4 uA
* The bottom devices sit under cascodes at VCNC, so they see the load's own VDS.
xmp4a vbnc_ref VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.36 L=1 nf=1 ad=0.39 as=0.39 pd=3.3 ps=3.3 $ 1 uA unit, W scaled by 0.8 like the core
xmp4b vbnc_ref VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.36 L=1 nf=1 ad=0.39 as=0.39 pd=3.3 ps=3.3 $ 1 uA unit, W scaled by 0.8 like the core
xmp4c vbnc_ref VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.36 L=1 nf=1 ad=0.39 as=0.39 pd=3.3 ps=3.3 $ 1 uA unit, W scaled by 0.8 like the core
xmp4d vbnc_ref VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.36 L=1 nf=1 ad=0.39 as=0.39 pd=3.3 ps=3.3 $ 1 uA unit, W scaled by 0.8 like the core
xmca vbnc_ref VCNC tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmcb vbnc_ref VCNC tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmcc vbnc_ref VCNC tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmcd vbnc_ref VCNC tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load cascode
xmba tail vbnc_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device
xmbb tail vbnc_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device
xmbc tail vbnc_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device
xmbd tail vbnc_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=4 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ copy of a load bottom device

* VBNC filter
* The load's bottom gates refer their noise to the column nearly 1:1 as well.
xrfn vbnc_ref VBNC VSS sky130_fd_pr__res_high_po_0p35 l=98 $ 100 kOhm, 0.5 us with the 5 pF
xcfn1 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt W=30 L=20 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 5 pF to VSS, low VT to stay inverted; the 4 uA reference slews 10 pF too slowly

* column cascode gate, 1 uA
xmp5 VCNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.36 L=1 nf=1 ad=0.39 as=0.39 pd=3.3 ps=3.3 $ 1 uA unit, W scaled by 0.8 like the core
xmc VCNC VCNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, wide-swing cascode gate

* fast start of the filtered lines
* The filters would take several time constants to follow the core after a start, so for a few
* microseconds after the kick a copy of the core's output branch at twice its current
* drives VBP, and VBNC is shorted past its resistor. A timer charged by a core copy ends it.
xmq1 timer vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.8 L=1 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 0.34 uA, an eighth of a core unit
xmq2 timer su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the timer while the kick is armed
xcq1 timer VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
xcq2 timer VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
xcq3 timer VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, 3 pF keep VBNC shorted until it has slewed
xmq3 fast_soft timer VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crowbar current on the slow timer edge
xmq4 fast_soft timer VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as xmq3
xmq5 fast_n fast_soft VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sharpens the edge
xmq6 fast_n fast_soft VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sharpens the edge
xmq7 fast fast_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmq8 fast fast_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter

* VBP replica, 11 uA while fast
* A copy of the core's output branch, four diode units over two copies of the 4x side with their
* own resistors, so the replica sees the core's VDS at any VDDA. Its gates are switched, not its
* channels, so no switch drop moves the replica's VSG.
* The whole replica hangs on node rep, which reaches VBP through one series switch. The switch
* opens on the same edge as the diode, and the sink and the diode then turn off behind it, so
* their channel charge stays off VBP. A sink released straight onto VBP pulled it down by
* 1.4 mV at ff, -40 C with high resistors. Nothing pulls the sink hard off, because that
* coupled rep below ground and opened the switch again.
xmr1a rep boost_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ core unit copy, diode while fast
xmr1b rep boost_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as xmr1a
xmr1c rep boost_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as xmr1a
xmr1d rep boost_p VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as xmr1a
xmg1 rep fast boost_p VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ closes the diode on rep
xmg3 boost_p fast VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ turns the replica off afterwards
xmr2a rep boost_n rs_replica VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of a 4x core unit, sink while fast
xmr2b rep boost_n rs_replica VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmr2a
xmr2c rep boost_n rs_replica VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmr2a
xmr2d rep boost_n rs_replica VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmr2a
xrr1 rs_replica VSS VSS sky130_fd_pr__res_high_po_0p35 l=17 $ copy of xrb
xmr2e rep boost_n rs_replica2 VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second 4x copy, twice the current cuts the replica's lag on a rising VDDA
xmr2f rep boost_n rs_replica2 VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmr2e
xmr2g rep boost_n rs_replica2 VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmr2e
xmr2h rep boost_n rs_replica2 VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmr2e
xrr2 rs_replica2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=17 $ copy of xrb
xmg10 rep fast VBP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries only VBP's charging current, W=4 for a small drop on a rising VDDA; nMOS alone because a pMOS half leaked 7 nA into VBP at fast_hot
xmg11 replica_off fast VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, rises only after the switch is open
xmg12 replica_off fast VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmg13 VBP replica_off VBP VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy, takes back the switch's charge (0.4 mV on VBP at ff, -40 C without it)

* sink gate, a copy of the core's 1x side
* An nMOS switch from nb could not pass its 0.8 V while VDDA was still low at ss and 125 C. The
* sink then sat 0.15 V short of nb and left VBP up to 70 mV off the core.
xmr3a boost_n boost_q VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as xmp1a
xmr3b boost_n boost_q VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.4 L=1 nf=1 ad=1.86 as=1.86 pd=13.38 ps=13.38 $ as xmp1b
xmr4a boost_n boost_n VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1a
xmr4b boost_n boost_n VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmn1b
xmg7 vbp_core fast boost_q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmg1
xmg8 boost_q fast VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xmg3

* settling of the filtered lines after the fast start
* The replica leaves VBP a few mV off the core, and more while VDDA is still rising. For about
* 5 us after it lets go, a switch across the VBP resistor pulls VBP onto the core, so the
* 4 us filter takes over with no error left to settle. A second timer sets that time.
xmt1 timer2 vbp_core VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.1 uA, so settling outlasts a 10 us VDDA ramp
xmt2 timer2 fast VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the second timer while fast
xct1 timer2 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, 5 to 10 us to the inverter threshold
xmt3 early_soft timer2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the crowbar current
xmt4 early_soft timer2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as xmt3
xmt5 early_n early_soft VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sharpens the edge
xmt6 early_n early_soft VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sharpens the edge
xmt7 early early_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, high from the kick to the end of settling
xmt8 early early_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmt9 settle_n early VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND of early and not fast
xmt10 settle_n fast_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND
xmt11 settle_n early nand_mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND
xmt12 nand_mid fast_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND
xmt13 settle settle_n VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmt14 settle settle_n VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmw1 vbp_core settle VBP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nMOS half, about 10 kOhm against the 200 kOhm, narrow for little charge on release
xmw2 vbp_core settle_n VBP VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pMOS half

* VBNC bypass from the kick to the end of settling
xmw3 vbnc_ref early VBNC VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nMOS half, a few kOhm against the 100 kOhm
xmw4 vbnc_ref early_n VBNC VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pMOS half

.ends ondra_bias
