# ondra_bias from the kit's device generators, written to build/layout (make layout)

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/ondra_bias*.mag $out/ondra_bias.gds] { file delete $f }

source layout/common/shapes.tcl

# one device from the kit's generator, with its origin at x y; equal devices share one cell
proc device {gen x y overrides {angle 0}} {
    global cells
    set key [list $gen $overrides]
    if {![info exists cells($key)]} {
        set cells($key) ondra_bias_[array size cells]
        load $cells($key) -silent
        box values 0 0 0 0
        sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $overrides]
        load ondra_bias_build -silent
    }
    getcell $cells($key) $angle child 0 0 parent [um $x] [um $y]
}

# ---------------------------------------------------------------- channels
# Every net that joins devices runs on a horizontal metal2 track in the channel above or below
# them. A track spans the stubs and risers that land on it; nets grouped in braces share a level
# and must not overlap.
proc channel {name y0 groups} {
    global level
    set i 0
    foreach group $groups {
        foreach net $group { set level($name,$net) [expr {$y0 + 0.6 * $i}] }
        incr i
    }
    return [expr {$y0 + 0.6 * ($i - 1)}]
}
proc reach {chan net x} {
    global span
    if {[info exists span($chan,$net)]} {
        lassign $span($chan,$net) a b
        set span($chan,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set span($chan,$net) [list $x $x]
    }
}
# a metal1 stub from a terminal at x y to the net's track
proc stub {net chan x y} {
    global level
    set yt $level($chan,$net)
    vwire m1 $x $y $yt 0.23
    via via1 $x $yt
    reach $chan $net $x
}
# a contact on a tap's local interconnect, with its stub
proc tie {net chan x y} {
    via mcon $x $y
    stub $net $chan $x $y
}
# a metal3 riser through the net's tracks in several channels
proc riser {net x chans} {
    global level
    set ys {}
    foreach c $chans {
        set y $level($c,$net)
        lappend ys $y
        via via2 $x $y
        reach $c $net $x
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}
proc tracks {} {
    global span level
    foreach key [array names span] {
        lassign $span($key) a b
        hwire m2 [expr {$a - 0.19}] [expr {$b + 0.19}] $level($key) 0.38
    }
}

# A transistor with its gate contact on top and its diffusion centred on x yc. Its nets are the
# left strip, the right strip and the gate. The strips drop to the channel below and the gate
# rises to the channel above. The generator's diffusion sits 0.18 um (pMOS) or 0.155 um (nMOS)
# below its origin, and its gate contact 0.32 or 0.275 um above the diffusion.
proc mos {name gen x yc w l nets below above} {
    global strip
    if {[string match *pfet* $gen]} { set off 0.18; set bar 0.32 } else { set off 0.155; set bar 0.275 }
    device $gen $x [expr {$yc + $off}] [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    lassign $nets left right gate
    set ybot [expr {$yc - $w / 2.0 + 0.2}]
    set xs [expr {$l / 2.0 + 0.145}]
    set strip($name) [expr {$x - $xs}]
    stub $left $below [expr {$x - $xs}] $ybot
    stub $right $below [expr {$x + $xs}] $ybot
    stub $gate $above $x [expr {$yc + $w / 2.0 + $bar}]
}
# transistors left to right with a fixed gap between diffusions, each entry: name generator W L nets
proc row {x0 gap yc below above entries} {
    set x $x0
    foreach entry $entries {
        lassign $entry name gen w l nets
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        mos $name $gen $x $yc $w $l $nets $below $above
        set x [expr {$x + $half + $gap}]
    }
    return [expr {$x - $gap}]
}

load ondra_bias_build -silent

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set hvn sky130_fd_pr__nfet_g5v0d10v5
set rhp sky130_fd_pr__res_high_po_0p35

# ---------------------------------------------------------------- floor
# Guard ring box, caps at the bottom with the MIM timers over them, the filter resistors above
# the caps, then the logic row, the nMOS row and the pMOS row, each with its channel below. In a
# channel the gates of the row below take the low levels and the strips of the row above the high
# ones, so no two stubs of different nets meet.
set gx0 0.0; set gx1 120.0; set gy0 0.0
set ycap 17.3
set yres {34.8 35.63 36.46}

set c1 38.0
set c1top [channel c1 $c1 {VDDA VBP vbp_core vbnc_ref VBNC VSS {tail VCNC su rep nand_mid} timer \
    fast_soft fast_n fast boost_p boost_q replica_off timer2 early_soft early_n early settle_n settle}]
set ybar1 [expr {$c1top + 0.7}]
set yc1 [expr {$ybar1 + 2.7}]
set c2 [expr {$yc1 + 2.0 + 0.39 + 0.7}]
set c2top [channel c2 $c2 {{vbnc_ref su replica_off} {VCNC settle} timer fast_soft fast_n fast timer2 \
    early_soft early_n early settle_n vbp_core nb rep {VCP boost_n} VSS {rs IBN} rs_replica rs_replica2}]
set ybar2 [expr {$c2top + 0.7}]
set yc2 [expr {$ybar2 + 2.7}]
set c3 [expr {$yc2 + 2.0 + 0.39 + 0.7}]
set c3top [channel c3 $c3 {VSS boost_n nb vbp_core rep VDDA vbnc_ref VCNC VCP sm su}]
set yc3 [expr {$c3top + 0.8 + 3.2}]
set c4 [expr {$yc3 + 3.2 + 0.435 + 0.8}]
set c4top [channel c4 $c4 {VDDA boost_p boost_q vbp_core VBP VCP nb}]
set gy1 [expr {$c4top + 1.2}]

# ---------------------------------------------------------------- pMOS row
# Core units and the fast start's copies of them in one row, one orientation, drain on the left,
# with a dummy at each end: xmr1 copies the core's diode xmp2, xmr3 its output xmp1.
set xp1 10.0
set core {
    {dummy VDDA VDDA VDDA}
    {xmr1a rep VDDA boost_p}
    {xmr3a boost_n VDDA boost_q}
    {xmr1b rep VDDA boost_p}
    {xmp1a nb VDDA vbp_core}
    {xmp2a vbp_core VDDA vbp_core}
    {xmp2b vbp_core VDDA vbp_core}
    {xmp1b nb VDDA vbp_core}
    {xmr1c rep VDDA boost_p}
    {xmr3b boost_n VDDA boost_q}
    {xmr1d rep VDDA boost_p}
    {dummy VDDA VDDA VDDA}
}
set i 0
foreach unit $core {
    lassign $unit name left right gate
    mos $name $pfet [expr {$xp1 + 2.2 * $i}] $yc3 6.4 1 [list $left $right $gate] c3 c4
    incr i
}
# start-up pull-up, the column references' mirrors and the VCP diode beside them
set xp2 [row [expr {$xp1 + 2.2 * 11 + 0.79 + 1.0}] 0.6 $yc3 c3 c4 [list \
    [list xms1a $pfet 0.42 8 {sm VDDA nb}] \
    [list xms1b $pfet 0.42 8 {su sm nb}] \
    [list xmp4a $pfet 1.36 1 {vbnc_ref VDDA VBP}] \
    [list xmp4b $pfet 1.36 1 {vbnc_ref VDDA VBP}] \
    [list xmp4c $pfet 1.36 1 {vbnc_ref VDDA VBP}] \
    [list xmp4d $pfet 1.36 1 {vbnc_ref VDDA VBP}] \
    [list xmp5 $pfet 1.36 1 {VCNC VDDA VBP}] \
    [list xmp3 $pfet 1 1.5 {VCP VDDA VCP}]]]
set nwp [list [expr {$xp1 - 1.7}] [expr {$yc3 - 3.2 - 0.7}] [expr {$xp2 + 0.9}] [expr {$yc3 + 3.2 + 0.9}]]
box values {*}[lmap v $nwp {um $v}]
sky130::nwell_draw
lassign $nwp nx0 ny0 nx1 ny1
foreach x [list [expr {$nx0 + 0.5}] [expr {$nx1 - 0.5}]] {
    tie VDDA c3 $x $ny0
    tie VDDA c4 $x $ny1
}

# ---------------------------------------------------------------- nMOS row
# The 1:4 pair common-centroid, B A B B A B, with a dummy at each end (A: xmn1, 1x side, W=2;
# B: xmn2, 4x side, W=4). The VCP and IBN sinks sit beside them.
set xn1 11.5
set pair {
    {dummy 4 VSS VSS VSS}
    {xmn2a 4 vbp_core rs nb}
    {xmn1a 2 nb VSS nb}
    {xmn2b 4 vbp_core rs nb}
    {xmn2c 4 vbp_core rs nb}
    {xmn1b 2 nb VSS nb}
    {xmn2d 4 vbp_core rs nb}
    {dummy 4 VSS VSS VSS}
    {xmn3 2 VCP VSS nb}
    {xmn4 1 IBN VSS nb}
}
set i 0
foreach unit $pair {
    lassign $unit name w left right gate
    mos $name $nfet [expr {$xn1 + 4.9 * $i}] $yc2 $w 4 [list $left $right $gate] c2 c3
    incr i
}
# the fast start's sink, copies of the 4x side over their own resistors and of the 1x side
set xn2 [expr {$xn1 + 4.9 * 10}]
set replica {
    {dummy 4 VSS VSS VSS}
    {xmr2a 4 rep rs_replica boost_n}
    {xmr2b 4 rep rs_replica boost_n}
    {xmr2c 4 rep rs_replica boost_n}
    {xmr2d 4 rep rs_replica boost_n}
    {xmr4a 2 boost_n VSS boost_n}
    {xmr4b 2 boost_n VSS boost_n}
    {xmr2e 4 rep rs_replica2 boost_n}
    {xmr2f 4 rep rs_replica2 boost_n}
    {xmr2g 4 rep rs_replica2 boost_n}
    {xmr2h 4 rep rs_replica2 boost_n}
    {dummy 4 VSS VSS VSS}
}
set i 0
foreach unit $replica {
    lassign $unit name w left right gate
    mos $name $nfet [expr {$xn2 + 4.9 * $i}] $yc2 $w 4 [list $left $right $gate] c2 c3
    incr i
}
# p+ tap bar under the row
set xn3 [expr {$xn2 + 4.9 * 11 + 2.29}]
box values [um [expr {$xn1 - 3.2}]] [um [expr {$ybar2 - 0.085}]] [um $xn3] [um [expr {$ybar2 + 0.085}]]
sky130::subconn_draw
foreach x [list [expr {$xn1 - 2.9}] [expr {$xn3 - 0.3}]] { tie VSS c2 $x $ybar2 }

# ---------------------------------------------------------------- logic row
# thick-oxide copy of the column load, then the start-up pull-downs, the fast start's nMOS and,
# in an n-well of their own, its pMOS
set xl [row 9.0 0.7 $yc1 c1 c2 [list \
    [list xmca $hvn 2.5 1 {vbnc_ref tail VCNC}] \
    [list xmcb $hvn 2.5 1 {vbnc_ref tail VCNC}] \
    [list xmcc $hvn 2.5 1 {vbnc_ref tail VCNC}] \
    [list xmcd $hvn 2.5 1 {vbnc_ref tail VCNC}] \
    [list xmba $hvn 2.5 4 {tail VSS vbnc_ref}] \
    [list xmbb $hvn 2.5 4 {tail VSS vbnc_ref}] \
    [list xmbc $hvn 2.5 4 {tail VSS vbnc_ref}] \
    [list xmbd $hvn 2.5 4 {tail VSS vbnc_ref}] \
    [list xmc $hvn 1 8 {VCNC VSS VCNC}]]]
set xhv $xl
set xl [row [expr {$xl + 2.5}] 0.6 $yc1 c1 c2 [list \
    [list xms2 $nfet 2 1 {su VSS nb}] \
    [list xms3 $nfet 1 1 {VBP VSS su}] \
    [list xmq2 $nfet 0.42 1 {timer VSS su}] \
    [list xmq4 $nfet 0.42 2 {fast_soft VSS timer}] \
    [list xmq6 $nfet 0.42 0.15 {fast_n VSS fast_soft}] \
    [list xmq8 $nfet 0.42 0.15 {fast VSS fast_n}] \
    [list xmg1 $nfet 0.42 0.5 {rep boost_p fast}] \
    [list xmg7 $nfet 0.42 0.5 {vbp_core boost_q fast}] \
    [list xmg10 $nfet 4 0.5 {rep VBP fast}] \
    [list xmg12 $nfet 0.42 0.15 {replica_off VSS fast}] \
    [list xmg13 $nfet 2 0.5 {VBP VBP replica_off}] \
    [list xmt2 $nfet 0.42 1 {timer2 VSS fast}] \
    [list xmt4 $nfet 0.42 2 {early_soft VSS timer2}] \
    [list xmt6 $nfet 0.42 0.15 {early_n VSS early_soft}] \
    [list xmt8 $nfet 0.42 0.15 {early VSS early_n}] \
    [list xmt11 $nfet 0.42 0.15 {settle_n nand_mid early}] \
    [list xmt12 $nfet 0.42 0.15 {nand_mid VSS fast_n}] \
    [list xmt14 $nfet 0.42 0.15 {settle VSS settle_n}] \
    [list xmw1 $nfet 0.42 0.15 {vbp_core VBP settle}] \
    [list xmw3 $nfet 1 0.15 {vbnc_ref VBNC early}]]]
set xlp [expr {$xl + 2.4}]
set xl [row $xlp 0.6 $yc1 c1 c2 [list \
    [list xmw2 $pfet 0.42 0.15 {vbp_core VBP settle_n}] \
    [list xmw4 $pfet 1 0.15 {vbnc_ref VBNC early_n}] \
    [list xmq1 $pfet 0.8 1 {timer VDDA vbp_core}] \
    [list xmt1 $pfet 0.42 4 {timer2 VDDA vbp_core}] \
    [list xmq3 $pfet 0.42 2 {fast_soft VDDA timer}] \
    [list xmq5 $pfet 0.42 0.15 {fast_n VDDA fast_soft}] \
    [list xmq7 $pfet 0.42 0.15 {fast VDDA fast_n}] \
    [list xmg3 $pfet 0.42 0.15 {boost_p VDDA fast}] \
    [list xmg8 $pfet 0.42 0.15 {boost_q VDDA fast}] \
    [list xmg11 $pfet 0.42 0.15 {replica_off VDDA fast}] \
    [list xmt3 $pfet 0.42 2 {early_soft VDDA timer2}] \
    [list xmt5 $pfet 0.42 0.15 {early_n VDDA early_soft}] \
    [list xmt7 $pfet 0.42 0.15 {early VDDA early_n}] \
    [list xmt9 $pfet 0.42 0.15 {settle_n VDDA early}] \
    [list xmt10 $pfet 0.42 0.15 {settle_n VDDA fast_n}] \
    [list xmt13 $pfet 0.42 0.15 {settle VDDA settle_n}]]]
set nwl [list [expr {$xlp - 0.7}] [expr {$yc1 - 1.2}] [expr {$xl + 0.7}] [expr {$yc1 + 1.4}]]
box values {*}[lmap v $nwl {um $v}]
sky130::nwell_draw
tie VDDA c1 [lindex $nwl 2] [lindex $nwl 1]
# p+ tap bar under the nMOS part
box values [um 8.0] [um [expr {$ybar1 - 0.085}]] [um [expr {$xlp - 1.6}]] [um [expr {$ybar1 + 0.085}]]
sky130::subconn_draw
foreach x [list 8.3 [expr {$xlp - 1.77}]] { tie VSS c1 $x $ybar1 }

# ---------------------------------------------------------------- filter capacitors
# Four pfet_01v8_lvt on VBP, each in its own n+ tap ring so that no p-diffusion lies farther than
# 15 um from a tap, and the nfet_01v8_lvt on VBNC in a p+ ring. Their strips join the rings on
# local interconnect. A local-interconnect sheet at VDDA covers each VBP gate, which keeps the
# timers' bottom plates above from loading VBP towards ground.
set xcf {19.5 41.5 63.5 85.5}
foreach x $xcf {
    device sky130_fd_pr__pfet_01v8_lvt $x [expr {$ycap + 0.18}] {w 30 l 20 nf 1 guard 0 topc 1 botc 0}
    box values [um [expr {$x - 11.0}]] [um 1.59] [um [expr {$x + 11.0}]] [um 33.2]
    sky130::nwell_draw
    foreach side {-1 1} {
        rect li [expr {$x + $side * 10.06}] [expr {$ycap - 15.02}] [expr {$x + $side * 11.085}] [expr {$ycap + 15.02}]
    }
    rect li [expr {$x - 10.23}] [expr {$ycap - 15.02}] [expr {$x + 10.23}] [expr {$ycap + 15.065}]
}
# the VBP gate contacts joined along the top
set ygc [expr {$ycap + 15.0 + 0.32}]
hwire m1 [expr {[lindex $xcf 0] - 9.98}] [expr {[lindex $xcf 3] + 9.98}] $ygc 0.23
stub VBP c1 20.0 $ygc
tie VDDA c1 95.0 33.2

set xcn 108.4
device sky130_fd_pr__nfet_01v8_lvt $xcn [expr {$ycap + 0.155}] {w 30 l 20 nf 1 guard 0 topc 1 botc 0}
box values [um [expr {$xcn - 11.0}]] [um 0.6] [um [expr {$xcn + 11.0}]] [um 33.2]
sky130::subconn_guard_draw
foreach side {-1 1} {
    rect li [expr {$xcn + $side * 10.06}] [expr {$ycap - 15.02}] [expr {$xcn + $side * 11.085}] [expr {$ycap + 15.02}]
}
foreach x [list [expr {$xcn - 8.0}] [expr {$xcn + 8.0}]] {
    via mcon $x 0.6
    via mcon $x $gy0
    vwire m1 $x $gy0 0.6 0.3
}
stub VBNC c1 107.4 [expr {$ycap + 15.0 + 0.275}]

# ---------------------------------------------------------------- filter resistors
# xrf is two straight 98 um segments joined at the right, xrfn one segment, each strip 3 um right
# of the one below so that the left heads rise past the strips above them.
set xr0 58.3
device $rhp $xr0 [lindex $yres 0] {l 98 guard 0} 90
device $rhp [expr {$xr0 + 3.0}] [lindex $yres 1] {l 98 guard 0} 90
device $rhp [expr {$xr0 + 6.0}] [lindex $yres 2] {l 98 guard 0} 90
stub vbnc_ref c1 [expr {$xr0 - 50.0}] [lindex $yres 0]
stub VBNC c1 [expr {$xr0 + 50.0}] [lindex $yres 0]
stub VBP c1 [expr {$xr0 + 3.0 - 50.0}] [lindex $yres 1]
stub vbp_core c1 [expr {$xr0 + 6.0 - 50.0}] [lindex $yres 2]
set xj [expr {$xr0 + 56.0}]
hwire m1 [expr {$xr0 + 53.0}] [expr {$xj + 0.125}] [lindex $yres 1] 0.25
vwire m1 $xj [lindex $yres 1] [lindex $yres 2] 0.25

# ---------------------------------------------------------------- core resistor
# xrb between its copies xrr1 and xrr2, a dummy strip on each side with both heads on VSS
set ytr [expr {$level(c2,VSS) - 10.9}]
set trio {{VSS VSS} {rs_replica VSS} {rs VSS} {rs_replica2 VSS} {VSS VSS}}
set i 0
foreach heads $trio {
    set x [expr {1.6 + 0.83 * $i}]
    device $rhp $x $ytr {l 17 guard 0}
    stub [lindex $heads 0] c2 $x [expr {$ytr + 9.5}]
    stub [lindex $heads 1] c1 $x [expr {$ytr - 9.5}]
    incr i
}

# ---------------------------------------------------------------- timers
# xct1 (timer2) on the right, xcq1 to xcq3 (timer) over the other caps. Top plates are timer
# and timer2 on metal4, the bottom plates VSS on one metal3 sheet down to the guard ring.
# A MIM unit's capm keeps 1.34 um from any metal3 but its own plate (capm.11), which sets the
# 25.1 um pitch and gives each bottom plate its own way down.
set xmim {21.0 46.1 71.2 96.3}
foreach x $xmim {
    device sky130_fd_pr__cap_mim_m3_1 $x $ycap {w 22 l 22}
    vwire m3 $x $gy0 [expr {$ycap - 11.0}] 0.5
    stack $x $gy0 li m3
}
set ystrap 29.45
foreach x [lrange $xmim 0 2] { vwire m4 [expr {$x - 1.5}] 27.9 $ystrap 0.5 }
hwire m4 [expr {[lindex $xmim 0] - 1.75}] [expr {[lindex $xmim 2] - 1.25}] $ystrap 0.5
set xtm 56.0
vwire m4 $xtm $ystrap $level(c1,timer) 0.5
stack $xtm $level(c1,timer) m2 m4
reach c1 timer $xtm
set xtm2 93.0
vwire m4 $xtm2 27.9 $level(c1,timer2) 0.5
stack $xtm2 $level(c1,timer2) m2 m4
reach c1 timer2 $xtm2

# ---------------------------------------------------------------- risers
foreach {net x chans} {
    VSS 7.4 {c1 c2 c3}
    vbp_core 23.3 {c1 c2 c3 c4}
    rep 33.0 {c2 c3}
    boost_p 34.0 {c1 c4}
    boost_q 35.0 {c1 c4}
    vbnc_ref 37.0 {c1 c2 c3}
    VCNC 41.5 {c1 c2 c3}
    nb 44.5 {c2 c3 c4}
    su 46.5 {c1 c2 c3}
    VBP 54.0 {c1 c4}
    timer 58.5 {c1 c2}
    fast_soft 60.9 {c1 c2}
    fast_n 62.0 {c1 c2}
    fast 63.5 {c1 c2}
    rep 64.7 {c1 c2}
    VCP 66.8 {c2 c3 c4}
    replica_off 70.2 {c1 c2}
    timer2 74.8 {c1 c2}
    early_soft 77.0 {c1 c2}
    early_n 78.2 {c1 c2}
    early 79.6 {c1 c2}
    settle_n 82.2 {c1 c2}
    settle 83.6 {c1 c2}
    boost_n 85.3 {c2 c3}
    VDDA 91.8 {c1 c3}
} {
    riser $net $x $chans
}

# VSS tracks to the guard ring
foreach c {c1 c3} {
    reach $c VSS $gx0
    stack $gx0 $level($c,VSS) li m2
}

tracks

# ---------------------------------------------------------------- guard ring
box values [um $gx0] [um $gy0] [um $gx1] [um $gy1]
sky130::subconn_guard_draw

# ---------------------------------------------------------------- flatten, label, write
select top cell
flatten ondra_bias
load ondra_bias
cellname delete ondra_bias_build
foreach c [cellname list allcells] { if {[string match ondra_bias_?* $c]} { cellname delete $c } }

set i 0
foreach {name x chan} [list \
    VDDA 9.5 c3 \
    VSS 3.0 c1 \
    VBP 30.0 c1 \
    VCP 55.0 c2 \
    IBN $strip(xmn4) c2 \
    VBNC 100.0 c1 \
    VCNC 20.0 c2] {
    pin $name m2 $x $level($chan,$name) [incr i]
}
foreach {name x chan} {nb 30.0 c3 vbp_core 21.0 c4 rs 30.0 c2 timer 70.0 c1 timer2 80.0 c1} {
    pin $name m2 $x $level($chan,$name)
}

set here [pwd]
cd $out
save ondra_bias
gds write ondra_bias.gds
cd $here

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "ondra_bias_width_um = %.2f" [magic::i2u [expr {$bx1 - $bx0}]]]
puts [format "ondra_bias_height_um = %.2f" [magic::i2u [expr {$by1 - $by0}]]]
quit -noprompt
