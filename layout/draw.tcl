# Drawing helpers for the block scripts (microns, 5 nm grid)

units microns
snap internal

# Place one of the kit's device generators with its centre at x y
proc place {device params x y} {
    box 0 0 0 0
    set inst [magic::gencell_create $device sky130 $params]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    select clear
    return $inst
}

proc draw {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Port label on metal, in the order of the schematic's ports
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Contacts along a locali bar, with metal1 over them
proc tie {x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {lassign {0.06 0.03} ex ey} else {lassign {0.03 0.06} ex ey}
    draw metal1 [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    draw viali $x1 $y1 $x2 $y2
}

# The straight bars of a generator's guard ring centred at x y, given the
# ring's outer half sizes and the half lengths of its contacted bars
proc ring {x y outer_x outer_y bar_x bar_y} {
    set inner_x [expr {$outer_x - 0.17}]
    set inner_y [expr {$outer_y - 0.17}]
    tie [expr {$x - $bar_x}] [expr {$y + $inner_y}] [expr {$x + $bar_x}] [expr {$y + $outer_y}]
    tie [expr {$x - $bar_x}] [expr {$y - $outer_y}] [expr {$x + $bar_x}] [expr {$y - $inner_y}]
    tie [expr {$x - $outer_x}] [expr {$y - $bar_y}] [expr {$x - $inner_x}] [expr {$y + $bar_y}]
    tie [expr {$x + $inner_x}] [expr {$y - $bar_y}] [expr {$x + $outer_x}] [expr {$y + $bar_y}]
}

# A small device in its own guard ring, contacted on all four bars; ox oy
# are the ring's outer half sizes
proc part {device params x y ox oy} {
    place $device [dict merge $params {guard 1 full_metal 1}] $x $y
    ring $x $y $ox $oy [expr {$ox - 0.48}] [expr {$oy - 0.48}]
}

# Straight wires by centre line and half width
proc hbar {layer y half x1 x2} {
    draw $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x half y1 y2} {
    draw $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Contact cut of half size `half` at x y, with its pads (half sizes) on the
# layers below and above
proc cut {layer x y half below bx by above ax ay} {
    draw $below [expr {$x - $bx}] [expr {$y - $by}] [expr {$x + $bx}] [expr {$y + $by}]
    draw $above [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
