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

load euryldo_ea

# Placement: pair, NMOS row, cascodes and PMOS row side by side, tail
# sources above the PMOS row in its well, the start-up detectors at the
# right end; C_c's array on top, and C2's beside it over the PMOS row
set pair_x 0.0
set nmos_x 32.0
set casc_x 62.95
set casc7_x 70.685
set pmos_x 84.81
set tail_y 8.23
set cap_x 37.275
set cap_y 51.2
set ff_x 103.455
set ff_y 30.6

place sky130_fd_pr__pfet_01v8_lvt {w 6.25 l 0.5 nf 10 m 2 guard 1 full_metal 1} $pair_x 0
place sky130_fd_pr__nfet_01v8 {w 16 l 2 nf 22 guard 1 full_metal 1} $nmos_x 0
place sky130_fd_pr__nfet_01v8_lvt {w 16 l 0.5 nf 10 guard 1 full_metal 1} $casc_x 0
place sky130_fd_pr__nfet_01v8_lvt {w 16 l 0.5 nf 5 guard 1 full_metal 1} $casc7_x 0
place sky130_fd_pr__pfet_01v8 {w 10 l 2 nf 8 guard 1 full_metal 1} $pmos_x 0
place sky130_fd_pr__pfet_01v8 {w 2 l 4 nf 2 guard 1 full_metal 1} $pmos_x $tail_y
place sky130_fd_pr__cap_mim_m3_1 {w 19 l 19 nx 4 ny 4} $cap_x $cap_y
place sky130_fd_pr__cap_mim_m3_1 {w 19 l 19 nx 2 ny 2} $ff_x $ff_y

ring $pair_x 0 4.605 7.755 4.125 7.275
ring $nmos_x 0 25.845 8.87 25.365 8.39
ring $casc_x 0 4.605 8.87 4.125 8.39
ring $casc7_x 0 2.63 8.87 2.15 8.39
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
vbar metal3 [expr {$pair_x + 2.6}] 0.2 -9.39 8.5
hbar metal3 8.3 0.2 [expr {$pair_x - 6.0}] [expr {$pair_x + 2.8}]
via2 $pair_x 0
hbar metal3 0 0.2 [expr {$pair_x - 6.0}] $pair_x

# Pair sources, joined through the left bar of its ring (the well is TAIL)
foreach y {-1.8 1.8} {
    hbar metal2 $y 0.4 [expr {$pair_x - 4.7}] [expr {$pair_x + 4.15}]
    via1 [expr {$pair_x - 4.52}] $y
}
vbar metal2 [expr {$pair_x - 4.52}] 0.18 -2.2 2.2

# Load and mirror row, units of two fingers: O A B C P P C B A O
# (A = M5, B = M6, C = M7, O = M8, P = M9), a dummy at each end; the
# drains of M7, M8 and M9 (CD, OD and OE) run on to their cascodes
set nmos_bus(V) {-1.8}
set nmos_bus(O) {0}
set nmos_bus(P) {-7.0}
set nmos_bus(C) {1.8}
set nmos_bus(B) {3.6 -5.4}
set nmos_bus(A) {5.4 -3.6}
set k 0
foreach net {V V O V A V B V C V P V P V C V B V A V O V V} {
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
hbar metal2 8.3 0.2 [expr {$nmos_x - 17.375}] [expr {$casc7_x + 1.78}]
hbar metal2 -8.3 0.2 [expr {$nmos_x - 21.955}] [expr {$casc_x + 3.755}]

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

# Cascodes beside the row: MC8 and MC9 in one diffusion sharing their OUT
# drains (U), fingers 8 9 9 8 8 9 9 8 8 9 so both have nearly one centroid,
# with their gates on B below; MC7 beside them with its gates on A above.
# Their rings join the row's on metal1.
set k 0
foreach net {O U P U O U P U O U P} {
    via1 [expr {$casc_x + ($k - 5) * 0.79}] [dict get {O 0 P -7.0 U -3.6} $net]
    incr k
}
for {set k 0} {$k < 10} {incr k} {
    via1 [expr {$casc_x + ($k - 4.5) * 0.79}] -8.29 h
}
set k 0
foreach net {C D C D C D} {
    via1 [expr {$casc7_x + ($k - 2.5) * 0.79}] [dict get {D 1.8 C 3.6} $net]
    incr k
}
for {set k 0} {$k < 5} {incr k} {
    via1 [expr {$casc7_x + ($k - 2) * 0.79}] 8.29 h
}
foreach {x1 x2} [list [expr {$nmos_x + 25.8}] [expr {$casc_x - 4.56}] \
        [expr {$casc_x + 4.56}] [expr {$casc7_x - 2.585}]] {
    draw metal1 $x1 -0.3 $x2 0.3
}

# PMOS mirror, units of two fingers: O C O (C = M10, O = M11 and M12)
set pmos_bus(V) -1.8
set pmos_bus(O) -3.6
set pmos_bus(C) 3.6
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

# Drain buses from the pair through the rows; A runs on to C2's riser
set ff_a_x 82.5
hbar metal2 5.4 0.4 [expr {$pair_x - 0.99}] [expr {$ff_a_x + 0.2}]
hbar metal2 3.6 0.4 [expr {$pair_x - 2.57}] [expr {$nmos_x + 11.65}]
hbar metal2 -3.6 0.4 [expr {$pair_x - 2.57}] [expr {$nmos_x + 16.23}]
hbar metal2 -5.4 0.4 [expr {$pair_x - 0.99}] [expr {$nmos_x + 11.65}]
hbar metal2 0 0.4 [expr {$nmos_x - 20.81}] [expr {$casc_x + 2.57}]
hbar metal2 -7.0 0.4 [expr {$nmos_x - 2.49}] [expr {$casc_x + 4.15}]
hbar metal2 1.8 0.4 [expr {$nmos_x - 7.07}] [expr {$casc7_x + 2.175}]
hbar metal2 -3.6 0.4 [expr {$casc_x - 3.36}] [expr {$pmos_x + 4.78}]
hbar metal2 3.6 0.4 [expr {$casc7_x - 2.175}] [expr {$pmos_x + 0.2}]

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
# are joined on metal3 across the gaps instead. Risers change to metal4
# 2 um below the plates, clear of the capacitors' metal3 spacing.
set out_x 74.15
via2 $out_x -3.6
vbar metal3 $out_x 0.2 -3.8 8.4
via3 $out_x 8.2
vbar metal4 $out_x 0.3 8.0 9.4
hbar metal4 9.4 0.3 [expr {$cap_x - 34.08}] [expr {$out_x + 0.3}]
foreach dx {-33.82 -11.76 10.3 32.36} {
    vbar metal4 [expr {$cap_x + $dx}] 0.26 9.5 [expr {$cap_y - 41.1}]
}
foreach dx {-22.06 0 22.06} {
    draw metal3 [expr {$cap_x + $dx - 0.6}] [expr {$cap_y - 40.6}] [expr {$cap_x + $dx + 0.6}] [expr {$cap_y + 40.6}]
}
foreach dy {-20.6 0 20.6} {
    draw metal3 [expr {$cap_x - 43.52}] [expr {$cap_y + $dy - 0.6}] [expr {$cap_x + 43.52}] [expr {$cap_y + $dy + 0.6}]
}

# C2 from VIN into A: 2 x 2 units beside C_c's, top plates (A) fed from
# below as C_c's are, bottom plates (VIN) joined on metal3 and taken down
# to the PMOS ring's VIN bus
via2 $ff_a_x 5.4
vbar metal3 $ff_a_x 0.2 5.2 8.4
via3 $ff_a_x 8.2
vbar metal4 $ff_a_x 0.3 8.0 9.4
hbar metal4 9.4 0.3 [expr {$ff_a_x - 0.3}] [expr {$ff_x + 10.56}]
foreach dx {-11.76 10.3} {
    vbar metal4 [expr {$ff_x + $dx}] 0.26 9.5 [expr {$ff_y - 20.5}]
}
draw metal3 [expr {$ff_x - 0.6}] [expr {$ff_y - 20.0}] [expr {$ff_x + 0.6}] [expr {$ff_y + 20.0}]
draw metal3 [expr {$ff_x - 21.46}] [expr {$ff_y - 0.6}] [expr {$ff_x + 21.46}] [expr {$ff_y + 0.6}]
set vin_x 95.3
hbar metal2 -1.8 0.4 [expr {$pmos_x + 9.5}] [expr {$vin_x + 0.2}]
via2 $vin_x -1.8
vbar metal3 $vin_x 0.2 -2.0 [expr {$ff_y - 19.8}]

# Start-up detectors, right of the PMOS row: M13|M15 and M16 in one row
# under C2, M18 over M20 beside the PMOS row in its well, and M19, M17,
# M21 and M14 on the VSS rail with C3 (KE to VSS) at the end. Each device
# has its own ring; the VIN rings are joined on metal1 and share one well.
set det_y 7.5
set m13_x 104.875
set m16_x 118.98
set m20_y -1.8
set m18_y 3.0
set pv_x 97.3
set nrow_y -7.5
set m19_x 100.6
set m17_x 103.7
set m21_x 106.55
set m14_x 109.65
set c3_x 118.93
set c3_y -3.9
part sky130_fd_pr__pfet_01v8 {w 0.42 l 8 nf 2} $m13_x $det_y 8.945 1.125
part sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 8 nf 1} $m16_x $det_y 4.8 1.125
part sky130_fd_pr__pfet_01v8_lvt {w 4 l 1 nf 1} $pv_x $m20_y 1.3 2.915
part sky130_fd_pr__pfet_01v8_lvt {w 1 l 1 nf 1} $pv_x $m18_y 1.3 1.415
part sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 nf 1} $m19_x $nrow_y 1.3 1.37
part sky130_fd_pr__nfet_01v8_lvt {w 4 l 1 nf 1} $m17_x -6.0 1.3 2.87
part sky130_fd_pr__nfet_01v8_lvt {w 1 l 0.5 nf 1} $m21_x $nrow_y 1.05 1.37
part sky130_fd_pr__nfet_01v8 {w 1 l 1 nf 1} $m14_x $nrow_y 1.3 1.37
place sky130_fd_pr__cap_mim_m3_1 {w 10 l 10 nx 1 ny 1} $c3_x $c3_y
draw nwell 94.5 -4.895 98.78 6.5

# VIN: rings joined to the PMOS row's, sources to their rings
draw metal1 94.6 -0.9 96.0 -0.5
draw metal1 95.97 0.5 96.2 2.2
draw metal1 95.97 3.8 96.13 7.0
draw metal1 113.62 7.3 114.38 7.7
draw metal1 123.0 7.3 123.7 7.7
draw metal1 97.9 -2.5 98.5 -1.5
draw metal1 96.1 2.8 96.7 3.2
via1 $m13_x $det_y
vbar metal2 $m13_x 0.15 7.34 8.7
via1 $m13_x 8.54 h

# VSS rail along the bottom from MC7's ring, sources to their rings, and
# C3's bottom plate
draw metal1 [expr {$casc7_x + 1.5}] -8.87 112.75 -8.70
draw metal1 101.3 -7.7 101.75 -7.3
draw metal1 102.55 -6.5 103.1 -5.5
draw metal1 105.65 -7.7 106.2 -7.3
draw metal3 112.3 -9.1 113.1 -8.4
via1 112.55 -8.75
via2 112.55 -8.75

# PBIAS from the tail sources' gates to M13|M15 and on to M14
via1 88.6 9.55 h
hbar metal2 9.55 0.15 88.44 97.45
vbar metal2 97.3 0.15 7.9 9.7
via1 97.3 8.03 h
draw metal1 104.7 6.855 105.05 7.085
via1 $m14_x 6.97 h
via2 $m14_x 6.97
vbar metal3 $m14_x 0.2 -6.925 7.17
via2 $m14_x -6.725
via1 $m14_x -6.725 h

# KE: M13, M14, M16's gate and C3's top plate
via1 96.585 $det_y
vbar metal2 96.585 0.15 5.15 7.66
hbar metal2 5.3 0.15 96.435 121.65
via1 121.5 6.97 h
vbar metal2 121.5 0.15 5.15 7.1
vbar metal2 110.295 0.15 -7.66 5.45
via1 110.295 $nrow_y
via2 117.0 5.3
via3 117.0 5.3
draw metal3 116.75 5.05 117.25 5.55
vbar metal4 117.0 0.3 0.7 5.465

# KR: M15 and M16 to M17, and to the gates of M18, M19 and M21
hbar metal2 $det_y 0.15 107.3 114.995
via1 113.165 $det_y
via1 114.835 $det_y
via2 107.5 $det_y
vbar metal3 107.5 0.2 -5.8 7.7
via2 107.5 -5.6
hbar metal2 -5.6 0.15 100.415 107.7
via1 104.345 -5.6
foreach x [list $m19_x $m21_x] {
    via1 $x -6.725 h
    vbar metal2 $x 0.15 -6.855 -5.45
}
via2 $m19_x -5.6
vbar metal3 $m19_x 0.2 -5.8 4.02
via2 $m19_x 3.82
hbar metal2 3.82 0.15 97.14 100.785
via1 $pv_x 3.82 h

# KRB: M18 and M19 to M20's gate
via1 97.945 $m18_y
draw metal2 97.4 0.39 98.1 3.16
via1 97.55 0.52 h
hbar metal2 0.52 0.15 97.4 100.105
vbar metal2 99.955 0.15 -7.66 0.67
via1 99.955 $nrow_y

# OUT to M20
hbar metal2 -3.6 0.4 [expr {$pmos_x + 4.58}] 96.855
via1 96.655 -3.6

# CC from C_c's last bottom-plate strip to M21, on metal4
vbar metal4 80.535 0.25 6.85 10.1
hbar metal4 7.0 0.15 80.285 107.095
vbar metal4 106.945 0.15 -7.685 7.15
via3 106.945 $nrow_y
via2 106.945 $nrow_y
draw metal3 106.695 -7.75 107.195 -7.25
via1 106.945 $nrow_y

# REF along the bottom edge on metal4 to M17
via3 [expr {$pair_x + 2.6}] -9.2
hbar metal4 -9.2 0.15 [expr {$pair_x + 2.45}] 103.85
vbar metal4 $m17_x 0.15 -9.35 -8.11
via3 $m17_x -8.275
via2 $m17_x -8.275
draw metal3 [expr {$m17_x - 0.25}] -8.525 [expr {$m17_x + 0.25}] -8.025
via1 $m17_x -8.275 h

# NBIAS at M14's source
via1 109.005 $nrow_y

# Ports
pin VIN metal1 [expr {$pmos_x - 1.0}] 5.8 [expr {$pmos_x + 1.0}] 6.4
pin VSS metal1 [expr {$nmos_x - 1.0}] -8.9 [expr {$nmos_x + 1.0}] -8.67
pin REF metal3 [expr {$pair_x - 6.0}] 8.1 [expr {$pair_x - 5.5}] 8.5
pin FB metal3 [expr {$pair_x - 6.0}] -0.2 [expr {$pair_x - 5.5}] 0.2
pin OUT metal3 [expr {$out_x - 0.2}] 4.0 [expr {$out_x + 0.2}] 5.0
pin CC metal3 [expr {$cap_x - 43.52}] [expr {$cap_y - 0.6}] [expr {$cap_x - 42.5}] [expr {$cap_y + 0.6}]
pin TAIL metal3 [expr {$pair_x + 20.0}] -7.8 [expr {$pair_x + 21.0}] -7.4
pin NBIAS metal2 108.875 -7.66 109.135 -7.34
pin PBIAS metal1 [expr {$pmos_x - 1.0}] [expr {$tail_y + 1.205}] [expr {$pmos_x + 1.0}] [expr {$tail_y + 1.435}]

gds write build/layout/euryldo_ea.gds
quit -noprompt
