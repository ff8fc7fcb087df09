# ondra_clamp, the column clamp from the kit's thick-oxide nMOS generator, written to build/layout

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/ondra_clamp*.mag $out/ondra_clamp.gds] { file delete $f }

source layout/common/shapes.tcl

proc device {name gen x y overrides} {
    set cell ondra_clamp_$name
    load $cell -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $overrides]
    load ondra_clamp_build -silent
    getcell $cell child 0 0 parent [um $x] [um $y]
}

load ondra_clamp_build -silent

# ---------------------------------------------------------------- clamp device
# drain (VDDPIX) on the left strip, source (COL) on the right, gate contact at the top
device cl sky130_fd_pr__nfet_g5v0d10v5 0 0 {w 10 l 0.5 nf 1 guard 0 topc 1 botc 0}

# VDDPIX and COL out to the sides on metal2, VDDA up from the gate contact
set xs 0.395
set ypin 0.0
set xedge 1.6
via via1 -$xs $ypin
via via1 $xs $ypin
rect m2 -$xedge [expr {$ypin - 0.19}] -$xs [expr {$ypin + 0.19}]
rect m2 $xs [expr {$ypin - 0.19}] $xedge [expr {$ypin + 0.19}]
set ygate 5.9
rect m1 -0.115 5.12 0.115 $ygate

# ---------------------------------------------------------------- substrate tap
# one p+ ring at VSS, the only substrate tie
set gx0 -2.2; set gy0 -6.4; set gx1 2.2; set gy1 6.8
box values [um $gx0] [um $gy0] [um $gx1] [um $gy1]
sky130::subconn_guard_draw
stack 0 $gy0 li m1
rect m1 -0.15 $gy0 0.15 [expr {$gy0 + 0.8}]

# ---------------------------------------------------------------- flatten, label, write
select top cell
flatten ondra_clamp
load ondra_clamp
foreach c [cellname list allcells] { if {[string match ondra_clamp_?* $c]} { cellname delete $c } }

set i 0
foreach {name layer x y} [list \
    COL m2 [expr {$xedge - 0.2}] $ypin \
    VDDA m1 0 [expr {$ygate - 0.1}] \
    VDDPIX m2 [expr {0.2 - $xedge}] $ypin \
    VSS m1 0 [expr {$gy0 + 0.7}]] {
    pin $name $layer $x $y [incr i]
}

set here [pwd]
cd $out
save ondra_clamp
gds write ondra_clamp.gds
cd $here

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "ondra_clamp_width_um = %.2f" [magic::i2u [expr {$bx1 - $bx0}]]]
puts [format "ondra_clamp_height_um = %.2f" [magic::i2u [expr {$by1 - $by0}]]]
quit -noprompt
