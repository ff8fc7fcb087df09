# Shapes and contacts shared by the layout scripts, in um, sourced from the checkout's top

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc sq {layer x y s} { rect $layer [expr {$x - $s/2.0}] [expr {$y - $s/2.0}] [expr {$x + $s/2.0}] [expr {$y + $s/2.0}] }
proc hwire {layer x1 x2 y w} { rect $layer [expr {min($x1, $x2)}] [expr {$y - $w/2.0}] [expr {max($x1, $x2)}] [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] [expr {min($y1, $y2)}] [expr {$x + $w/2.0}] [expr {max($y1, $y2)}] }

# a contact centred at x y, with square pads on the layers below and above it
array set cut {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
array set below {mcon li via1 m1 via2 m2 via3 m3}
array set above {mcon m1 via1 m2 via2 m3 via3 m4}
array set pad {li 0.29 m1 0.36 m2 0.38 m3 0.5 m4 0.5}
proc via {type x y} {
    global cut below above pad
    sq $below($type) $x $y $pad($below($type))
    sq $above($type) $x $y $pad($above($type))
    sq $type $x $y $cut($type)
}

# contacts from layer lo up to layer hi
proc stack {x y lo hi} {
    set chain {li mcon m1 via1 m2 via2 m3 via3 m4}
    for {set i [lsearch $chain $lo]} {$i < [lsearch $chain $hi]} {incr i 2} {
        via [lindex $chain [expr {$i + 1}]] $x $y
    }
}

# a label on metal in the top cell, made a port when given its number
proc pin {name layer x y {port 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$port} { port make $port }
}
