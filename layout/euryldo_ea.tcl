# euryldo_ea: error amplifier with its Miller capacitor
source layout/draw.tcl

# Via stacks (cut types drawn with their border, metal with the extra enclosure)
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {lassign {0.13 0.16} dx dy} else {lassign {0.16 0.13} dx dy}
    cut via1 $x $y 0.13 metal1 $dx $dy metal2 $dx $dy
}

proc via2 {x y} {
    cut via2 $x $y 0.14 metal2 0.185 0.185 metal3 0.165 0.165
}

proc via3 {x y} {
    cut via3 $x $y 0.16 metal3 0.19 0.19 metal4 0.165 0.165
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

load euryldo_ea

# Placement: pair, NMOS row and PMOS row side by side, tail sources above
# the PMOS row in its well, the capacitor array on top
set pair_x 0.0
set nmos_x 32.0
set pmos_x 69.34
set tail_y 8.23
set cap_x 37.275
set cap_y 51.2

place sky130_fd_pr__pfet_01v8_lvt {w 6.25 l 0.5 nf 10 m 2 guard 1 full_metal 1} $pair_x 0
place sky130_fd_pr__nfet_01v8 {w 16 l 2 nf 22 guard 1 full_metal 1} $nmos_x 0
place sky130_fd_pr__pfet_01v8 {w 10 l 2 nf 8 guard 1 full_metal 1} $pmos_x 0
place sky130_fd_pr__pfet_01v8 {w 2 l 4 nf 2 guard 1 full_metal 1} $pmos_x $tail_y
place sky130_fd_pr__cap_mim_m3_1 {w 19 l 19 nx 4 ny 4} $cap_x $cap_y

ring $pair_x 0 4.605 7.755 4.125 7.275
ring $nmos_x 0 25.845 8.87 25.365 8.39
ring $pmos_x 0 9.815 5.915 9.335 5.435
ring $pmos_x $tail_y 4.945 1.915 4.465 1.435

# Input pair
# Units of two fingers, ABBA in the lower row and BAAB in the upper one
# (A = M3 on REF, B = M4 on FB), so both halves share one centroid.
# The end fingers are dummies with every terminal on TAIL.
set pair_bus(0,T) -1.8
set pair_bus(0,A) -3.6
set pair_bus(0,B) -5.4
set pair_bus(1,T) 1.8
set pair_bus(1,B) 3.6
set pair_bus(1,A) 5.4
foreach row {0 1} side {-1 1} columns {{T T A T B T B T A T T} {T T B T A T A T B T T}} \
        fingers {{D A A B B B B A A D} {D B B A A A A B B D}} {
    set k 0
    foreach net $columns {
        via1 [expr {$pair_x + ($k - 5) * 0.79}] $pair_bus($row,$net)
        incr k
    }
    set k 0
    foreach gate $fingers {
        set x [expr {$pair_x + ($k - 4.5) * 0.79}]
        switch $gate {
            A {via1 $x [expr {$side * 7.16}] h}
            B {via1 $x [expr {$side * 0.27}] h}
            D {draw metal1 [expr {$x - 0.15}] [expr {min($side * 7.2, $side * 7.6)}] \
                   [expr {$x + 0.15}] [expr {max($side * 7.2, $side * 7.6)}]}
        }
        incr k
    }
}

# Pair gates: REF on the outer pads, FB on the inner ones
hbar metal2 7.175 0.275 [expr {$pair_x - 1.385}] [expr {$pair_x + 2.8}]
hbar metal2 -7.175 0.275 [expr {$pair_x - 2.965}] [expr {$pair_x + 2.965}]
hbar metal2 0 0.4 [expr {$pair_x - 2.965}] [expr {$pair_x + 2.965}]
via2 [expr {$pair_x + 2.6}] 7.175
via2 [expr {$pair_x + 2.6}] -7.175
vbar metal3 [expr {$pair_x + 2.6}] 0.2 -7.36 8.5
hbar metal3 8.3 0.2 [expr {$pair_x - 6.0}] [expr {$pair_x + 2.8}]
via2 $pair_x 0
hbar metal3 0 0.2 [expr {$pair_x - 6.0}] $pair_x

# Pair sources, joined through the left bar of its ring (the well is TAIL)
foreach y {-1.8 1.8} {
    hbar metal2 $y 0.4 [expr {$pair_x - 4.7}] [expr {$pair_x + 4.15}]
    via1 [expr {$pair_x - 4.52}] $y
}
vbar metal2 [expr {$pair_x - 4.52}] 0.18 -2.2 2.2

# Load and mirror row, units of two fingers: O A B C O O C B A O
# (A = M5, B = M6, C = M7, O = M8 and M9), a dummy at each end
set nmos_bus(V) {-1.8}
set nmos_bus(O) {0}
set nmos_bus(C) {1.8}
set nmos_bus(B) {3.6 -5.4}
set nmos_bus(A) {5.4 -3.6}
set k 0
foreach net {V V O V A V B V C V O V O V C V B V A V O V V} {
    foreach y $nmos_bus($net) {
        via1 [expr {$nmos_x + ($k - 11) * 2.29}] $y
    }
    incr k
}
set k 0
foreach gate {D B B A A B B A A B B B B A A B B A A B B D} {
    set x [expr {$nmos_x + ($k - 10.5) * 2.29}]
    switch $gate {
        A {via1 $x 8.29 h}
        B {via1 $x -8.29 h}
        D {draw metal1 [expr {$x - 0.25}] 8.3 [expr {$x + 0.25}] 8.75}
    }
    incr k
}
hbar metal2 8.3 0.2 [expr {$nmos_x - 17.375}] [expr {$nmos_x + 17.375}]
hbar metal2 -8.3 0.2 [expr {$nmos_x - 21.955}] [expr {$nmos_x + 21.955}]

# Diodes M5 (A, top pads) and M6 (B, bottom pads)
# Each patch starts at the middle of the drain strip so that it keeps
# 0.165 um from the gate pad on the strip's other side.
foreach k {4 18} {
    set x [expr {$nmos_x + ($k - 11) * 2.29}]
    draw metal1 $x 7.9 [expr {$x + 0.5}] 8.39
}
foreach k {6 16} {
    set x [expr {$nmos_x + ($k - 11) * 2.29}]
    draw metal1 $x -8.39 [expr {$x + 0.5}] -7.9
}

# Sources to the ring
via1 [expr {$nmos_x - 25.76}] -1.8
via1 [expr {$nmos_x + 25.76}] -1.8
hbar metal2 -1.8 0.4 [expr {$nmos_x - 25.9}] [expr {$nmos_x + 25.9}]

# PMOS mirror, units of two fingers: O C O (C = M10, O = M11 and M12)
set pmos_bus(V) -1.8
set pmos_bus(O) 0
set pmos_bus(C) 1.8
set k 0
foreach net {V V O V C V O V V} {
    via1 [expr {$pmos_x + ($k - 4) * 2.29}] $pmos_bus($net)
    incr k
}
draw metal1 [expr {$pmos_x - 6.705}] 5.205 [expr {$pmos_x + 6.705}] 5.435
draw metal1 [expr {$pmos_x - 0.115}] 4.9 [expr {$pmos_x + 0.115}] 5.3
foreach k {0 7} {
    set x [expr {$pmos_x + ($k - 3.5) * 2.29}]
    draw metal1 [expr {$x - 0.25}] 5.35 [expr {$x + 0.25}] 5.8
}
via1 [expr {$pmos_x + 9.73}] -1.8
hbar metal2 -1.8 0.4 [expr {$pmos_x - 9.36}] [expr {$pmos_x + 9.9}]

# Drain buses from the pair through both rows
hbar metal2 5.4 0.4 [expr {$pair_x - 0.99}] [expr {$nmos_x + 16.23}]
hbar metal2 3.6 0.4 [expr {$pair_x - 2.57}] [expr {$nmos_x + 11.65}]
hbar metal2 -3.6 0.4 [expr {$pair_x - 2.57}] [expr {$nmos_x + 16.23}]
hbar metal2 -5.4 0.4 [expr {$pair_x - 0.99}] [expr {$nmos_x + 11.65}]
hbar metal2 1.8 0.4 [expr {$nmos_x - 7.07}] [expr {$pmos_x + 0.2}]
hbar metal2 0 0.4 [expr {$nmos_x - 20.81}] [expr {$pmos_x + 4.78}]

# Tail sources M1 and M2: PBIAS on the top pads, TAIL in the middle
draw metal1 [expr {$pmos_x - 4.125}] [expr {$tail_y + 1.205}] [expr {$pmos_x + 4.125}] [expr {$tail_y + 1.435}]
draw metal1 [expr {$pmos_x - 4.975}] [expr {$tail_y - 0.3}] [expr {$pmos_x - 4.175}] [expr {$tail_y + 0.3}]
draw metal1 [expr {$pmos_x + 4.175}] [expr {$tail_y - 0.3}] [expr {$pmos_x + 4.975}] [expr {$tail_y + 0.3}]
via1 $pmos_x $tail_y
via2 $pmos_x $tail_y

# One well and one ring for all the VIN devices
draw nwell [expr {$pmos_x - 5.125}] 6.0 [expr {$pmos_x + 5.125}] 6.3
draw metal1 [expr {$pmos_x - 4.4}] 5.715 [expr {$pmos_x + 4.4}] 6.515

# TAIL under the NMOS row, clear of the OUT riser
via2 [expr {$pair_x + 3.4}] -1.8
vbar metal3 [expr {$pair_x + 3.4}] 0.2 -7.8 -1.8
hbar metal3 -7.6 0.2 [expr {$pair_x + 3.2}] [expr {$pmos_x + 0.2}]
vbar metal3 $pmos_x 0.2 -7.8 $tail_y

# OUT up to the top plates
# The array brings both plates out on metal4 columns that end at its lower
# edge, so the OUT bar runs 0.3 um below them and the bottom plates (CC)
# are joined on metal3 across the gaps instead.
set out_x 58.6
via2 $out_x 0
vbar metal3 $out_x 0.2 -0.2 9.6
via3 $out_x 9.4
hbar metal4 9.4 0.3 [expr {$cap_x - 34.08}] [expr {$cap_x + 32.62}]
foreach dx {-33.82 -11.76 10.3 32.36} {
    vbar metal4 [expr {$cap_x + $dx}] 0.26 9.5 [expr {$cap_y - 41.1}]
}
foreach dx {-22.06 0 22.06} {
    draw metal3 [expr {$cap_x + $dx - 0.6}] [expr {$cap_y - 40.6}] [expr {$cap_x + $dx + 0.6}] [expr {$cap_y + 40.6}]
}
foreach dy {-20.6 0 20.6} {
    draw metal3 [expr {$cap_x - 43.52}] [expr {$cap_y + $dy - 0.6}] [expr {$cap_x + 43.52}] [expr {$cap_y + $dy + 0.6}]
}

# NBIAS is not used here
draw metal2 [expr {$pair_x - 6.0}] -9.5 [expr {$pair_x - 4.5}] -9.1

# Ports
pin VIN metal1 [expr {$pmos_x - 1.0}] 5.8 [expr {$pmos_x + 1.0}] 6.4
pin VSS metal1 [expr {$nmos_x - 1.0}] -8.9 [expr {$nmos_x + 1.0}] -8.67
pin REF metal3 [expr {$pair_x - 6.0}] 8.1 [expr {$pair_x - 5.5}] 8.5
pin FB metal3 [expr {$pair_x - 6.0}] -0.2 [expr {$pair_x - 5.5}] 0.2
pin OUT metal3 [expr {$out_x - 0.2}] 4.0 [expr {$out_x + 0.2}] 5.0
pin CC metal3 [expr {$cap_x - 43.52}] [expr {$cap_y - 0.6}] [expr {$cap_x - 42.5}] [expr {$cap_y + 0.6}]
pin TAIL metal3 [expr {$pair_x + 20.0}] -7.8 [expr {$pair_x + 21.0}] -7.4
pin NBIAS metal2 [expr {$pair_x - 6.0}] -9.5 [expr {$pair_x - 4.5}] -9.1
pin PBIAS metal1 [expr {$pmos_x - 1.0}] [expr {$tail_y + 1.205}] [expr {$pmos_x + 1.0}] [expr {$tail_y + 1.435}]

gds write build/layout/euryldo_ea.gds
quit -noprompt
