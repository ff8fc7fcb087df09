# ondra_lshift from the kit's device generators, written to build/layout (make layout)

set out build/layout
file mkdir $out
foreach f [glob -nocomplain $out/ondra_lshift*.mag $out/ondra_lshift.gds] { file delete $f }

source layout/common/shapes.tcl

# one device from the kit's generator, drawn in a cell of its own, with its origin at x y
proc device {name gen x y overrides} {
    set cell ondra_lshift_$name
    load $cell -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $overrides]
    load ondra_lshift_build -silent
    getcell $cell child 0 0 parent [um $x] [um $y]
}

load ondra_lshift_build -silent

# ---------------------------------------------------------------- output MIM units
# A 2 x 2 array centred on the origin. The generator joins the plates of each column only, in
# metal4 stubs at y = +-17.6: top plates (OUT_N) at x = -10.26 and 8.8, bottom plates (VSS) at
# x = -0.86 and 18.2.
device mim sky130_fd_pr__cap_mim_m3_1 0 0 {w 16 l 16 nx 2 ny 2}
set ystrap 18.2
foreach x {-10.26 8.8} { vwire m4 $x 17.5 $ystrap 0.52 }
# OUT_N strap along the top, 0.35 um above the bottom-plate stubs
set xoutn 21.245
hwire m4 -10.52 [expr {$xoutn + 0.25}] $ystrap 0.5
# VSS strap along the bottom, on the bottom-plate stubs
foreach x {-0.86 18.2} { vwire m4 $x [expr {-$ystrap}] -17.5 0.52 }
hwire m4 -1.12 18.46 [expr {-$ystrap}] 0.5

# ---------------------------------------------------------------- poly resistors
# rup is two straight 29.5 um segments joined at the bottom, rdn one 29 um segment. rup's contact
# heads lie 14.67 to 16.83 um from its centre, and rdn sits 0.25 um higher so that the top heads
# line up.
set xra 20.0; set xrb 20.83; set xrd 21.66
device rupa sky130_fd_pr__res_high_po_0p35 $xra 0 {l 29.5 guard 0}
device rupb sky130_fd_pr__res_high_po_0p35 $xrb 0 {l 29.5 guard 0}
device rdn sky130_fd_pr__res_high_po_0p35 $xrd 0.25 {l 29 guard 0}
# rup's middle: the two bottom heads
hwire m1 $xra $xrb -15.75 0.5
# OUT_N: rup's and rdn's top heads, up to the strap
hwire m1 $xrb $xrd 15.75 0.5
vwire m1 $xoutn 15.75 $ystrap 0.23
stack $xoutn $ystrap m1 m4

# ---------------------------------------------------------------- thick-oxide pMOS
# columns a to d: xmdp over xmdn, the latch pair over xmn1 and xmn2, xmop over xmon
set xa 26.0; set xb 29.5; set xc 34.7; set xd 38.2
set yg 9.6
device mdp sky130_fd_pr__pfet_g5v0d10v5 $xa [expr {$yg - 1.14}] {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
device mp1 sky130_fd_pr__pfet_g5v0d10v5 $xb [expr {$yg - 0.35}] {w 0.42 l 4 nf 1 guard 0 topc 1 botc 0}
device mp2 sky130_fd_pr__pfet_g5v0d10v5 $xc [expr {$yg - 0.35}] {w 0.42 l 4 nf 1 guard 0 topc 1 botc 0}
device mop sky130_fd_pr__pfet_g5v0d10v5 $xd [expr {$yg - 0.64}] {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0}

# n-well at VDDPIX with its thick-oxide n+ tap ring
set hv [list 24.3 [expr {$yg - 3.0}] 39.7 [expr {$yg + 0.9}]]
lassign $hv hx0 hy0 hx1 hy1
box values [um $hx0] [um $hy0] [um $hx1] [um $hy1]
sky130::mvnwell_draw

# ---------------------------------------------------------------- thick-oxide nMOS
set yt 4.6
device mdn sky130_fd_pr__nfet_g5v0d10v5 $xa [expr {$yt - 0.655}] {w 1 l 0.5 nf 1 guard 0 topc 0 botc 1}
device mn1 sky130_fd_pr__nfet_g5v0d10v5 $xb [expr {$yt - 3.155}] {w 6 l 0.5 nf 1 guard 0 topc 0 botc 1}
device mn2 sky130_fd_pr__nfet_g5v0d10v5 $xc [expr {$yt - 3.155}] {w 6 l 0.5 nf 1 guard 0 topc 0 botc 1}
device mon sky130_fd_pr__nfet_g5v0d10v5 $xd [expr {$yt - 0.365}] {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1}
set ygdn [expr {$yt - 1.275}]
set ygn [expr {$yt - 6.275}]
set ygon [expr {$yt - 0.695}]

# ---------------------------------------------------------------- input inverter
# xmin below xmn1, xmip in an n-well of its own at VDDA
set yi -3.3
set xip 36.5
device min sky130_fd_pr__nfet_01v8 $xb [expr {$yi - 0.33}] {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device mip sky130_fd_pr__pfet_01v8 $xip [expr {$yi - 0.64}] {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
set lv [list 35.6 -5.2 37.4 -2.6]
lassign $lv lx0 ly0 lx1 ly1
box values [um $lx0] [um $ly0] [um $lx1] [um $ly1]
sky130::nwell_draw

# ---------------------------------------------------------------- skew capacitors
set ycap 14.5
set xcy 28.5; set xcx 36.6
device cy sky130_fd_pr__cap_mim_m3_1 $xcy $ycap {w 5 l 5}
device cx sky130_fd_pr__cap_mim_m3_1 $xcx $ycap {w 5 l 5}

# ---------------------------------------------------------------- substrate taps
# VSS straps above the nMOS row and below the inverter, joined to the guard ring
set ring {-20.0 -19.4 41.5 19.6}
lassign $ring gx0 gy0 gx1 gy1
set yvss 5.3
set yvss2 -6.2
foreach y [list $yvss $yvss2] {
    box values [um 24.0] [um [expr {$y - 0.085}]] [um $gx1] [um [expr {$y + 0.085}]]
    sky130::subconn_draw
}

# ---------------------------------------------------------------- wiring
# latch gates: Y on xmdp and xmp1, X on xmp2 and xmop
set xyv [expr {$xa - 1.0}]
set xxv [expr {$xd + 1.5}]
hwire m1 [expr {$xyv - 0.2}] [expr {$xb + 1.98}] $yg 0.23
hwire m1 [expr {$xc - 1.98}] [expr {$xxv + 0.2}] $yg 0.23

# The latch halves are wired alike: each drain is the left strip, and X and Y run the same shapes
# 5.2 um apart down to the nMOS drains.
set yp [expr {$yg - 0.53}]
set yn 3.0
foreach x [list $xb $xc] {
    set xpd [expr {$x - 2.145}]
    set xnd [expr {$x - 0.395}]
    via via1 $xpd $yp
    vwire m2 $xpd $yn $yp 0.3
    hwire m2 $xpd $xnd $yn 0.3
    via via1 $xnd $yn
}

# X: xmp1's drain to the X gates, xmon's gate and the skew cap's bottom plate
set xp1d [expr {$xb - 2.145}]
set yxt [expr {$yg + 0.8}]
set xxd [expr {$xc - 1.2}]
vwire m2 $xp1d $yp $yxt 0.3
hwire m2 $xp1d $xxd $yxt 0.3
vwire m2 $xxd $yg $yxt 0.3
via via1 $xxd $yg
# Every metal3 pad keeps 1.34 um from a skew cap's capm (capm.11), so X enters the cap through
# the bottom plate's metal4 strip.
set yxc 10.6
via via1 $xxv $yg
vwire m2 $xxv $ygon $yxc 0.3
stack $xxv $yxc m2 m4
vwire m4 $xxv $yxc [expr {$ycap - 2.0}] 0.5
via via1 $xxv $ygon
hwire m1 $xd $xxv $ygon 0.23

# Y: xmp2's drain to the Y gates, xmdn's gate and the skew cap's top plate
set xp2d [expr {$xc - 2.145}]
set xyd [expr {$xb + 1.5}]
hwire m2 $xyd $xp2d $yp 0.3
vwire m2 $xyd $yp $yg 0.3
via via1 $xyd $yg
set xys 26.3
set yys 10.2
vwire m2 $xyv $ygdn $yys 0.3
via via1 $xyv $yg
via via1 $xyv $ygdn
hwire m1 $xyv $xa $ygdn 0.23
hwire m2 $xyv $xys $yys 0.3
stack $xys $yys m2 m4
vwire m4 $xys $yys [expr {$ycap - 2.0}] 0.5

# VDDPIX: pMOS sources to the n-well ring, the ring to the skew cap's top plate
set xsrc [list [expr {$xa + 0.395}] [expr {$xb + 2.145}] [expr {$xc + 2.145}] [expr {$xd - 0.395}]]
set ysrc [list [expr {$yg - 2.32}] [expr {$yg - 0.74}] [expr {$yg - 0.74}] [expr {$yg - 1.32}]]
foreach x $xsrc y $ysrc {
    vwire m1 $x $hy0 $y 0.23
    via mcon $x $hy0
}
hwire m1 [lindex $xsrc 0] [lindex $xsrc 3] $hy0 0.3
set xpv 37.9
set ypv 10.0
stack $xpv $hy1 li m2
vwire m2 $xpv $ypv $hy1 0.38
stack $xpv $ypv m2 m4
rect m4 37.2 [expr {$ypv - 0.25}] [expr {$xpv + 0.25}] 12.6

# VSS: nMOS sources to the straps
set xns [list [expr {$xa + 0.395}] [expr {$xb + 0.395}] [expr {$xc + 0.395}] [expr {$xd - 0.395}]]
foreach x $xns {
    vwire m1 $x $yt $yvss 0.23
    via mcon $x $yvss
}
hwire m1 [lindex $xns 0] $gx1 $yvss 0.3
via mcon $gx1 $yvss
set xmins [expr {$xb - 0.22}]
vwire m1 $xmins $yvss2 [expr {$yi - 0.485}] 0.23
via mcon $xmins $yvss2
hwire m1 $xmins $gx1 $yvss2 0.3
via mcon $gx1 $yvss2
# bottom plates to the guard ring
set xcv [expr {$xcy + 3.17}]
vwire m4 $xcv [expr {$ycap + 2.6}] $gy1 0.48
stack $xcv $gy1 li m4
vwire m4 0.0 $gy0 [expr {-$ystrap}] 0.5
stack 0.0 $gy0 li m4

# OUT: xmop's and xmon's drains
set xo [expr {$xd + 0.395}]
set ypo [expr {$yg - 0.82}]
set yno [expr {$yt - 0.21}]
via via1 $xo $ypo
via via1 $xo $yno
vwire m2 $xo $yno $ypo 0.3

# DP: xmdp's drain to rup's top head
set ydp [expr {$yg - 1.6}]
set xdp 22.5
hwire m1 $xdp [expr {$xa - 0.395}] $ydp 0.23
via via1 $xdp $ydp
vwire m2 $xdp $ydp 15.5 0.3
hwire m2 $xra $xdp 15.5 0.3
via via1 $xra 15.5

# DN: xmdn's drain to rdn's bottom head
set ydn [expr {$yt - 0.5}]
set xdn 23.0
hwire m1 $xdn [expr {$xa - 0.395}] $ydn 0.23
vwire m1 $xdn -15.2 $ydn 0.23
hwire m1 $xrd $xdn -15.2 0.23

# IN: the inverter's gates and xmn1's gate
hwire m1 $xb $xip $yi 0.23
vwire m1 $xb $ygn $yi 0.23

# INB: the inverter's drains to xmn2's gate
set yinb [expr {$yi - 0.485}]
via via1 [expr {$xb + 0.22}] $yinb
via via1 [expr {$xip - 0.22}] [expr {$yi - 0.82}]
hwire m2 [expr {$xb + 0.22}] [expr {$xip - 0.22}] $yinb 0.3
vwire m2 [expr {$xip - 0.22}] [expr {$yi - 0.82}] $yinb 0.3
vwire m2 $xc $yinb [expr {$ygn - 0.25}] 0.3
via via1 $xc [expr {$ygn - 0.25}]

# VDDA: xmip's source to its n-well ring
set yva [expr {$yi - 0.82}]
hwire m1 [expr {$xip + 0.22}] $lx1 $yva 0.23
via mcon $lx1 $yva

# ---------------------------------------------------------------- guard ring
box values [um $gx0] [um $gy0] [um $gx1] [um $gy1]
sky130::subconn_guard_draw

# ---------------------------------------------------------------- flatten, label, write
select top cell
flatten ondra_lshift
load ondra_lshift
cellname delete ondra_lshift_build
foreach c [cellname list allcells] { if {[string match ondra_lshift_?* $c]} { cellname delete $c } }

set i 0
foreach {name layer x y} [list \
    IN m1 32.0 $yi \
    OUT m2 $xo 6.0 \
    OUT_N m4 0.0 $ystrap \
    VDDA m1 [expr {$lx1 - 0.35}] $yva \
    VDDPIX m1 30.6 $hy0 \
    VSS m1 40.0 $yvss] {
    pin $name $layer $x $y [incr i]
}
pin X m2 [expr {$xp1d + 2.0}] $yxt
pin Y m2 $xyv 7.0
pin INB m2 32.0 $yinb
pin DP m2 $xdp 12.0
pin DN m1 $xdn -5.0

set here [pwd]
cd $out
save ondra_lshift
gds write ondra_lshift.gds
cd $here

select top cell
puts [format "ondra_lshift_width_um = %.2f" [magic::i2u [box width]]]
puts [format "ondra_lshift_height_um = %.2f" [magic::i2u [box height]]]
quit -noprompt
