# ondra_pixel, the 3T pixel from the kit's thick-oxide device generators, written to build/layout

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/ondra_pixel*.mag $out/ondra_pixel.gds] { file delete $f }

source layout/common/shapes.tcl

proc device {name gen x y overrides} {
    set cell ondra_pixel_$name
    load $cell -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $overrides]
    load ondra_pixel_build -silent
    getcell $cell child 0 0 parent [um $x] [um $y]
}

load ondra_pixel_build -silent

# ---------------------------------------------------------------- n-well at VDDPIX
# thick-oxide n-well, its n+ tap ring on the box edges
set nw {0.0 0.0 4.6 6.2}
lassign $nw nx0 ny0 nx1 ny1
box values [um $nx0] [um $ny0] [um $nx1] [um $ny1]
sky130::mvnwell_draw

# row select below, reset above, both with the source on the left strip
set xp 2.3
set yrs 2.2
set yrst 4.6
device rs sky130_fd_pr__pfet_g5v0d10v5 $xp $yrs {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
device rst sky130_fd_pr__pfet_g5v0d10v5 $xp $yrst {w 0.42 l 2 nf 1 guard 0 topc 1 botc 0}

# ---------------------------------------------------------------- follower
# drain on the left strip, source (COL) on the right, gate contact at the top
set xsf 7.6
set ysf 1.8
device sf sky130_fd_pr__nfet_g5v0d10v5 $xsf $ysf {w 5 l 2 nf 1 guard 0 topc 1 botc 0}

# ---------------------------------------------------------------- wiring
# VDDPIX: both pMOS sources to the left side of the tap ring
set yvrs [expr {$yrs - 0.18}]
set yvrst [expr {$yrst - 0.18}]
foreach {x y} [list [expr {$xp - 0.395}] $yvrs [expr {$xp - 1.145}] $yvrst] {
    rect m1 $nx0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    stack $nx0 $y li m1
}

# PD: reset drain to the follower gate
set ypd [expr {$ysf + 2.62}]
set xpd [expr {$xp + 1.145}]
via via1 $xpd $ypd
via via1 $xsf $ypd
rect m2 $xpd [expr {$ypd - 0.19}] $xsf [expr {$ypd + 0.19}]

# DRAIN: row select drain to the follower drain
set ydr [expr {$yrs - 0.18}]
set xdrs [expr {$xp + 0.395}]
set xdsf [expr {$xsf - 1.145}]
via via1 $xdrs $ydr
via via1 $xdsf $ydr
rect m2 $xdrs [expr {$ydr - 0.19}] $xdsf [expr {$ydr + 0.19}]

# gate stubs for the row lines, and COL out to the right on metal2
set yrstn [expr {$yrst + 1.0}]
set yrsn [expr {$yrs + 1.6}]
rect m1 [expr {$xp - 0.115}] [expr {$yrst + 0.35}] [expr {$xp + 0.115}] $yrstn
rect m1 [expr {$xp - 0.115}] [expr {$yrs + 1.14}] [expr {$xp + 0.115}] $yrsn
set xcol [expr {$xsf + 1.145}]
set xcole [expr {$xcol + 1.4}]
via via1 $xcol $ysf
rect m2 $xcol [expr {$ysf - 0.19}] $xcole [expr {$ysf + 0.19}]

# ---------------------------------------------------------------- substrate tap
# one p+ ring at VSS around the pixel, the only substrate tie
set gx0 -1.8; set gy0 -2.2; set gx1 10.2; set gy1 7.9
box values [um $gx0] [um $gy0] [um $gx1] [um $gy1]
sky130::subconn_guard_draw
set xvss [expr {($gx0 + $gx1) / 2}]
stack $xvss $gy0 li m1
rect m1 [expr {$xvss - 0.15}] $gy0 [expr {$xvss + 0.15}] [expr {$gy0 + 0.8}]

# ---------------------------------------------------------------- flatten, label, write
select top cell
flatten ondra_pixel
load ondra_pixel
foreach c [cellname list allcells] { if {[string match ondra_pixel_?* $c]} { cellname delete $c } }

set i 0
foreach {name layer x y} [list \
    VDDPIX m1 [expr {$nx0 + 0.6}] $yvrs \
    RST_N m1 $xp [expr {$yrstn - 0.1}] \
    RS_N m1 $xp [expr {$yrsn - 0.1}] \
    PD m2 [expr {($xpd + $xsf) / 2}] $ypd \
    COL m2 [expr {$xcole - 0.2}] $ysf \
    VSS m1 $xvss [expr {$gy0 + 0.7}]] {
    pin $name $layer $x $y [incr i]
}
pin DRAIN m2 [expr {($xdrs + $xdsf) / 2}] $ydr

set here [pwd]
cd $out
save ondra_pixel
gds write ondra_pixel.gds
cd $here

select top cell
lassign [box values] bx0 by0 bx1 by1
puts [format "ondra_pixel_width_um = %.2f" [magic::i2u [expr {$bx1 - $bx0}]]]
puts [format "ondra_pixel_height_um = %.2f" [magic::i2u [expr {$by1 - $by0}]]]
quit -noprompt
