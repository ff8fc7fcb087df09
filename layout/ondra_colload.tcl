# ondra_colload, the cascoded column sink from the kit's thick-oxide nMOS generator, written to build/layout

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/ondra_colload*.mag $out/ondra_colload.gds] { file delete $f }

source layout/common/shapes.tcl

# one generator cell, placed turned by 90 degrees so that its gate runs across the column
proc device {name gen x y overrides} {
    set cell ondra_colload_$name
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $overrides]
    }
    load ondra_colload_build -silent
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
}
proc bus {y x0 x1} { rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }

load ondra_colload_build -silent

# ---------------------------------------------------------------- stacks
# Six stacks at one pitch, each a sink with its cascode above, all in the same orientation (source
# strip at the bottom, gate contacts on the right). Stacks 0 and 5 are dummies. The cascode's lower
# strip lies on the sink's upper strip, so the two share the TAIL diffusion.
# Turned cell, from its origin: diffusion x -1.405..1.095, gate contact bar x 1.255..1.485, the
# sink's strips at y -2.145 and 2.145, the cascode's at +-0.645. A pitch of 3.3 um leaves 0.23 um
# between neighbouring poly ends (poly.2).
set pitch 3.3
set ycas 2.79
set ysrc -2.145
set ytail 2.145
set ycol [expr {$ycas + 0.645}]
set xs {}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$k * $pitch}]
    lappend xs $x
    device sink sky130_fd_pr__nfet_g5v0d10v5 $x 0 {w 2.5 l 4 nf 1 guard 0 topc 1 botc 0}
    device cascode sky130_fd_pr__nfet_g5v0d10v5 $x $ycas {w 2.5 l 1 nf 1 guard 0 topc 1 botc 0}
}
set units [lrange $xs 1 4]

# dummies: both gates and all three strips joined on metal1, on VSS through the source strip
foreach x [list [lindex $xs 0] [lindex $xs 5]] {
    rect m1 [expr {$x + 1.0}] [expr {$ysrc - 0.115}] [expr {$x + 1.485}] [expr {$ycol + 0.115}]
}

# ---------------------------------------------------------------- buses
set xstrip -0.155
set xgate 1.37
set gx0 -2.7; set gy0 -3.6; set gx1 19.3; set gy1 4.9
set xu0 [expr {[lindex $units 0] + $xstrip}]
set xu1 [expr {[lindex $units 3] + $xgate}]

# VSS: every source strip, the dummies included, out to both sides of the tap ring
bus $ysrc $gx0 $gx1
foreach x $xs { via via1 [expr {$x + $xstrip}] $ysrc }
foreach x [list $gx0 $gx1] { stack $x $ysrc li m2 }

# TAIL and COL: the shared strips and the cascode drains of the four units
bus $ytail $xu0 [expr {[lindex $units 3] + $xstrip}]
bus $ycol $xu0 [expr {[lindex $units 3] + $xstrip}]
foreach x $units {
    via via1 [expr {$x + $xstrip}] $ytail
    via via1 [expr {$x + $xstrip}] $ycol
}

# VBNC and VCNC: the gate contacts, across the whole block for the straps of an array
bus 0 $gx0 $gx1
bus $ycas $gx0 $gx1
foreach x $units {
    via via1 [expr {$x + $xgate}] 0
    via via1 [expr {$x + $xgate}] $ycas
}

# ---------------------------------------------------------------- substrate tap
# one p+ ring at VSS, the only substrate tie
box values [um $gx0] [um $gy0] [um $gx1] [um $gy1]
sky130::subconn_guard_draw

# ---------------------------------------------------------------- flatten, label, write
select top cell
flatten ondra_colload
load ondra_colload
foreach c [cellname list allcells] { if {[string match ondra_colload_?* $c]} { cellname delete $c } }

set xmid [expr {([lindex $units 1] + [lindex $units 2]) / 2}]
set i 0
foreach {name layer x y} [list \
    COL m2 $xmid $ycol \
    VBNC m2 [expr {$gx0 + 0.4}] 0 \
    VCNC m2 [expr {$gx0 + 0.4}] $ycas \
    VSS m2 $xmid $ysrc] {
    pin $name $layer $x $y [incr i]
}
pin TAIL m2 $xmid $ytail

set here [pwd]
cd $out
save ondra_colload
gds write ondra_colload.gds
cd $here

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "ondra_colload_width_um = %.2f" [magic::i2u [expr {$bx1 - $bx0}]]]
puts [format "ondra_colload_height_um = %.2f" [magic::i2u [expr {$by1 - $by0}]]]
quit -noprompt
