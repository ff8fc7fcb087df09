# ondra_amp core from the kit's device generators, written to build/layout (make layout)

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/ondra_amp*.mag $out/ondra_amp.gds] { file delete $f }

source layout/common/shapes.tcl

# one device from the kit's generator, drawn in a cell of its own, with its origin at x y
proc device {name gen x y overrides} {
    set cell ondra_amp_$name
    load $cell -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $overrides]
    load ondra_amp_build -silent
    getcell $cell child 0 0 parent [um $x] [um $y]
}

load ondra_amp_build -silent

# ---------------------------------------------------------------- MIM row
# Unit k has its generator origin at (14.06 k, 0): metal3 plate +-6.43 x +-5.7, capm -6.23..4.77 x +-5.5,
# top plate (metal4) -6.035..4.575 x +-5.305, bottom-plate contact strip (metal4) 5.93..6.41 x +-5.64.
set pitch 14.06
for {set k 0} {$k < 7} {incr k} {
    device mim$k sky130_fd_pr__cap_mim_m3_1 [expr {$k * $pitch}] 0 {w 11 l 11}
}
set xrow [expr {6 * $pitch + 6.43}]
# IN: bottom plates of the Cin units and the dummies, on a metal3 bus 1.5 um below the row,
# which keeps it 1.34 um from Cf's capm (capm.11)
rect m3 -6.43 -8.0 $xrow -7.2
foreach k {0 1 2 4 5 6} {
    set x [expr {$k * $pitch}]
    rect m3 [expr {$x - 6.43}] -7.2 [expr {$x + 6.43}] -5.7
}
# dummies at both ends: top plate joined to the bottom plate, so both plates are on IN
foreach k {0 6} {
    set x [expr {$k * $pitch}]
    rect m4 [expr {$x + 4.5}] -0.5 [expr {$x + 6.0}] 0.5
}
# gate: the top plates of Cin1, Cin2, Cf, Cin3 and Cin4 up to a metal4 bus over the row
foreach k {1 2 3 4 5} {
    set x [expr {$k * $pitch}]
    rect m4 [expr {$x - 1.73}] 5.0 [expr {$x + 0.27}] 6.8
}
rect m4 [expr {$pitch - 1.73}] 6.2 75.04 6.8
# OUT: Cf's bottom-plate strip down across the IN bus, along the bottom and up the right edge
set xcf [expr {3 * $pitch}]
set xout 91.7
set yoh 21.5
rect m4 [expr {$xcf + 5.93}] -9.6 [expr {$xcf + 6.41}] -5.64
rect m4 [expr {$xcf + 5.93}] -9.6 [expr {$xout + 0.3}] -9.0
rect m4 [expr {$xout - 0.3}] -9.6 [expr {$xout + 0.3}] [expr {$yoh + 0.25}]

# ---------------------------------------------------------------- deep n-well
# The n-well ring of the deep n-well reaches 1.03 um inside the dnwell box; the p-well's p+ tap ring
# runs 1.75 um inside it.
set yb 9.0
set dnw [list 47.75 $yb 69.855 [expr {$yb + 10.25}]]
lassign $dnw dx0 dy0 dx1 dy1
box values [um $dx0] [um $dy0] [um $dx1] [um $dy1]
sky130::deep_nwell_draw
set pw [list [expr {$dx0 + 1.75}] [expr {$dy0 + 1.75}] [expr {$dx1 - 1.75}] [expr {$dy1 - 1.75}]]
lassign $pw px0 py0 px1 py1
box values [um $px0] [um $py0] [um $px1] [um $py1]
sky130::subconn_guard_draw

# M1 (four fingers, gate contacts at the bottom) and its replica beside it, same orientation
set xm1 62.695; set ym1 [expr {$yb + 5.2}]
set xm1r 53.48; set ym1r [expr {$yb + 7.155}]
device m1 sky130_fd_pr__nfet_01v8 $xm1 $ym1 {w 5 l 2 nf 4 guard 0 topc 0 botc 1}
device m1r sky130_fd_pr__nfet_01v8 $xm1r $ym1r {w 0.5 l 6 nf 1 guard 0 topc 1 botc 0}
# M1's four gates joined; its strips: -4.58 VSS, -2.29 d1, 0 VSS, +2.29 d1, +4.58 VSS
rect m1 [expr {$xm1 - 4.415}] [expr {$ym1 - 2.735}] [expr {$xm1 + 4.415}] [expr {$ym1 - 2.505}]
# replica: gate to drain (right strip); source on the left strip
rect m1 [expr {$xm1r + 2.92}] [expr {$ym1r + 0.095}] [expr {$xm1r + 3.26}] [expr {$ym1r + 0.485}]

# ---------------------------------------------------------------- substrate nMOS
set xm2 72.205; set ym2 [expr {$yb + 5.2}]
set xaz 75.18; set yaz [expr {$yb + 2.3}]; set waz 0.7
device m2 sky130_fd_pr__nfet_01v8 $xm2 $ym2 {w 5 l 0.5 nf 2 guard 0 topc 1 botc 0}
# AZ switch: left strip on the gate node, right strip on OUT, gate contact at the top
device az sky130_fd_pr__nfet_g5v0d10v5 $xaz $yaz [list w $waz l 0.5 nf 1 guard 0 topc 1 botc 0]
# M2's two gates joined; its strips: -0.79 d1, 0 OUT, +0.79 d1
rect m1 [expr {$xm2 - 0.625}] [expr {$ym2 + 2.505}] [expr {$xm2 + 0.625}] [expr {$ym2 + 2.735}]

# ---------------------------------------------------------------- n-well
# 4.5 um from the dnwell (nwell.7); n+ tap ring on the box edges
set nw [list 20.56 [expr {$yb + 0.3}] 42.9 [expr {$yb + 10.3}]]
lassign $nw nx0 ny0 nx1 ny1
box values [um $nx0] [um $ny0] [um $nx1] [um $ny1]
sky130::nwell_draw
set yc [expr {$ny0 + 5.0}]
set ys [expr {$yc + 2.68}]
set xm4 [expr {$nx0 + 3.45}]
set xm3 {}
foreach i {0 1 2 3} { lappend xm3 [expr {$nx0 + 7.965 + 2.58 * $i}] }
set xm6 [expr {$nx0 + 18.285}]
set xm7 [expr {$nx0 + 20.865}]
device m4 sky130_fd_pr__pfet_01v8 $xm4 $yc {w 8 l 1 nf 4 guard 0 topc 1 botc 0}
foreach x $xm3 s {a b c d} {
    device m3$s sky130_fd_pr__pfet_01v8 $x $yc {w 8 l 1 nf 1 guard 0 topc 1 botc 0}
}
device m6 sky130_fd_pr__pfet_01v8 $xm6 $ys {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
device m7 sky130_fd_pr__pfet_01v8 $xm7 $ys {w 2 l 1 nf 1 guard 0 topc 1 botc 0}
# VCP: M4's four gates; VBP: the four M3 gates
rect m1 [expr {$xm4 - 2.415}] [expr {$yc + 4.025}] [expr {$xm4 + 2.415}] [expr {$yc + 4.255}]
rect m1 [expr {[lindex $xm3 0] - 0.48}] [expr {$yc + 4.025}] [expr {[lindex $xm3 3] + 0.48}] [expr {$yc + 4.255}]
# IBN: M6 gate to its drain (right strip) and to M7's gate
rect m1 [expr {$xm6 - 0.48}] [expr {$ys + 1.025}] [expr {$xm7 + 0.48}] [expr {$ys + 1.255}]
rect m1 [expr {$xm6 + 0.42}] [expr {$ys + 0.82}] [expr {$xm6 + 0.76}] [expr {$ys + 1.255}]

# ---------------------------------------------------------------- wiring
# gate: M1's joined gates and the AZ switch's left strip straight down to the gate bus
set ystk 7.2
rect m1 [expr {$xm1 - 0.115}] $ystk [expr {$xm1 + 0.115}] [expr {$ym1 - 2.505}]
stack $xm1 $ystk m1 m4
set xazs [expr {$xaz - 0.395}]
rect m1 [expr {$xazs - 0.115}] $ystk [expr {$xazs + 0.115}] [expr {$yaz - $waz / 2}]
stack $xazs $ystk m1 m4
foreach x [list $xm1 $xazs] { rect m4 [expr {$x - 0.25}] 6.2 [expr {$x + 0.25}] $ystk }

# d1: M1's two drain strips to M2's outer strips
set yd1 [expr {$yb + 6.0}]
rect m2 [expr {$xm1 - 2.29}] [expr {$yd1 - 0.19}] [expr {$xm2 + 0.79}] [expr {$yd1 + 0.19}]
foreach x [list [expr {$xm1 - 2.29}] [expr {$xm1 + 2.29}] [expr {$xm2 - 0.79}] [expr {$xm2 + 0.79}]] { via via1 $x $yd1 }

# VSS in the p-well: M1's source strips and the replica's source, out to the left and down to the
# guard ring's bar
set yvss [expr {$yb + 7.0}]
set xvss 45.0
set ybar 7.9
rect m2 [expr {$xvss - 0.19}] [expr {$yvss - 0.19}] [expr {$xm1 + 4.58}] [expr {$yvss + 0.19}]
foreach x [list [expr {$xm1r - 3.145}] [expr {$xm1 - 4.58}] $xm1 [expr {$xm1 + 4.58}]] { via via1 $x $yvss }
rect m2 [expr {$xvss - 0.19}] $ybar [expr {$xvss + 0.19}] $yvss
stack $xvss $ybar li m2

# OUT: M2's middle strip and the AZ switch's right strip to the right edge
set yob [expr {$yb + 3.7}]
rect m2 $xm2 [expr {$yob - 0.19}] $xout [expr {$yob + 0.19}]
via via1 $xm2 $yob
set xazd [expr {$xaz + 0.395}]
via via1 $xazd [expr {$yaz - 0.155}]
rect m2 [expr {$xazd - 0.19}] [expr {$yaz - 0.155}] [expr {$xazd + 0.19}] $yob
stack $xout $yob m2 m4
# M4's inner strips, up over the n-well and along the top to the right edge
set yoc [expr {$yc - 1.5}]
set xo4 [expr {$xm4 + 1.29}]
rect m2 [expr {$xm4 - 1.29}] [expr {$yoc - 0.19}] $xo4 [expr {$yoc + 0.19}]
via via1 [expr {$xm4 - 1.29}] $yoc
stack $xo4 $yoc m1 m3
rect m3 [expr {$xo4 - 0.25}] $yoc [expr {$xo4 + 0.25}] $yoh
rect m3 $xo4 [expr {$yoh - 0.25}] $xout [expr {$yoh + 0.25}]
stack $xout $yoh m3 m4

# AZH: up from the AZ gate contact, away from the gate node
set yazh [expr {$yb + 5.5}]
rect m1 [expr {$xaz - 0.115}] [expr {$yaz + $waz / 2}] [expr {$xaz + 0.115}] $yazh
sq m1 $xaz $yazh 0.36

# vcn: M7's drain (right strip) into the p-well under the replica, up through its gate-drain
# joint, and over the top to M2's joined gates
set xv7 [expr {$xm7 + 0.645}]
set yv 13.5
set xr [expr {$xm1r + 3.145}]
rect m1 [expr {$xv7 - 0.115}] $yv [expr {$xv7 + 0.115}] [expr {$ys - 1.18}]
stack $xv7 $yv m1 m3
rect m3 $xv7 [expr {$yv - 0.25}] $xr [expr {$yv + 0.25}]
stack $xr $yv m1 m3
rect m1 [expr {$xr - 0.115}] $yv [expr {$xr + 0.115}] [expr {$ym1r - 0.405}]
set yvcn [expr {$yb + 11.5}]
set xv2 [expr {$xm2 + 0.315}]
rect m1 [expr {$xr - 0.115}] [expr {$ym1r + 0.485}] [expr {$xr + 0.115}] $yvcn
rect m2 $xr [expr {$yvcn - 0.19}] $xv2 [expr {$yvcn + 0.19}]
via via1 $xr $yvcn
via via1 $xv2 $yvcn
rect m1 [expr {$xv2 - 0.115}] [expr {$ym2 + 2.735}] [expr {$xv2 + 0.115}] $yvcn

# s3: M4's outer and middle strips to the M3 drains (right strips)
set ys3 [expr {$yc + 0.5}]
rect m2 [expr {$xm4 - 2.58}] [expr {$ys3 - 0.19}] [expr {[lindex $xm3 3] + 0.645}] [expr {$ys3 + 0.19}]
foreach d {-2.58 0 2.58} { via via1 [expr {$xm4 + $d}] $ys3 }
foreach x $xm3 { via via1 [expr {$x + 0.645}] $ys3 }

# VDDA: M3, M6 and M7 sources (left strips) to the n-well ring, which joins the deep n-well's ring
set yvdd [expr {$yc + 2.5}]
rect m2 [expr {[lindex $xm3 0] - 0.645}] [expr {$yvdd - 0.19}] $nx1 [expr {$yvdd + 0.19}]
foreach x [concat $xm3 $xm6 $xm7] { via via1 [expr {$x - 0.645}] $yvdd }
stack $nx1 $yvdd li m2
set ydv [expr {$ny1 - 0.8}]
set xdv [expr {$dx0 - 0.03}]
stack $nx1 $ydv li m1
stack $xdv $ydv li m1
rect m1 $nx1 [expr {$ydv - 0.15}] $xdv [expr {$ydv + 0.15}]

# PW: a contact on the p-well's tap ring
set xpw $px0; set ypw [expr {$yb + 2.5}]
stack $xpw $ypw li m1
rect m1 [expr {$xpw - 0.15}] $ypw [expr {$xpw + 0.15}] [expr {$ypw + 0.7}]

# ---------------------------------------------------------------- guard ring
set ytop [expr {$yoh + 1.5}]
box values [um -8.0] [um -10.5] [um 93.0] [um $ytop]
sky130::subconn_guard_draw
# its bar between the gate bus and the transistors keeps every substrate n-diffusion within 15 um
# of a p+ tap (LU.2)
box values [um -7.6] [um [expr {$ybar - 0.085}]] [um 92.6] [um [expr {$ybar + 0.085}]]
sky130::subconn_draw
rect li -8.0 [expr {$ybar - 0.085}] 93.0 [expr {$ybar + 0.085}]
rect psd -8.0 [expr {$ybar - 0.085}] 93.0 [expr {$ybar + 0.085}]

# ---------------------------------------------------------------- flatten, label, write
select top cell
flatten ondra_amp
load ondra_amp
foreach c [cellname list allcells] { if {[string match ondra_amp_?* $c]} { cellname delete $c } }

set i 0
foreach {name layer x y} [list \
    IN m3 0.0 -7.6 \
    OUT m4 $xout 0.0 \
    AZH m1 $xaz $yazh \
    VBP m1 [expr {[lindex $xm3 0] + 1.29}] [expr {$yc + 4.14}] \
    VCP m1 $xm4 [expr {$yc + 4.14}] \
    IBN m1 [expr {$xm6 + 1.29}] [expr {$ys + 1.14}] \
    PW m1 $xpw [expr {$ypw + 0.5}] \
    VDDA m2 [expr {[lindex $xm3 0] + 1.29}] $yvdd \
    VSS m2 $xvss [expr {$ybar + 1.0}]] {
    pin $name $layer $x $y [incr i]
}
pin gate m4 [expr {2 * $pitch}] 6.5
pin d1 m2 [expr {$xm1 + 3.5}] $yd1
pin vcn m3 [expr {$xm1r - 3.0}] $yv
pin s3 m2 [expr {[lindex $xm3 0] - 1.29}] $ys3

set here [pwd]
cd $out
save ondra_amp
gds write ondra_amp.gds
cd $here

# drawn well areas for the benches' junction diodes: the p-well inside the n-well ring of the
# deep n-well (pw2dn), and the dnwell layer (ps2dn)
set pww [expr {$dx1 - $dx0 - 2 * 1.03}]
set pwh [expr {$dy1 - $dy0 - 2 * 1.03}]
set dnww [expr {$dx1 - $dx0}]
set dnwh [expr {$dy1 - $dy0}]
puts [format "pw_area_um2 = %.2f" [expr {$pww * $pwh}]]
puts [format "pw_perimeter_um = %.2f" [expr {2 * ($pww + $pwh)}]]
puts [format "dnw_area_um2 = %.2f" [expr {$dnww * $dnwh}]]
puts [format "dnw_perimeter_um = %.2f" [expr {2 * ($dnww + $dnwh)}]]
quit -noprompt
