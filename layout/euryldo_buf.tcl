# euryldo_buf: flipped-follower gate driver
source layout/draw.tcl

# Via1 array over an area, metal1 and metal2 with the extra enclosure
proc vias1 {x1 y1 x2 y2} {
    foreach layer {metal1 metal2} {
        draw $layer [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    }
    draw via1 $x1 $y1 $x2 $y2
}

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

load euryldo_buf

# Placement
set row_y 9.4
set follower_x -15.735
set shunt_x 0.0
set shift_x 5.495
set sink_x 19.185
set sink_y -4.6
set resistor_y -8.2

place sky130_fd_pr__pfet_01v8 {w 2 l 4 nf 14 botc 0 guard 1 full_metal 1} 0 $row_y
place sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 40 guard 1 full_metal 1} $follower_x 0
place sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 4 guard 1 full_metal 1} $shunt_x 0
place sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 8 topc 0 guard 1 full_metal 1} $shift_x 0
place sky130_fd_pr__nfet_01v8 {w 1 l 2 nf 8 botc 0 guard 1 full_metal 1} $sink_x $sink_y

# Damping resistor, turned to lie along the bottom
set res [place sky130_fd_pr__res_high_po_0p35 {l 50 w 0.35 nx 1 guard 1} 0 $resistor_y]
select cell $res
rotate 90
select cell $res
lassign [box values] x1 y1 x2 y2
move to [expr {-($x2 - $x1) / 2.0}] [expr {$resistor_y - ($y2 - $y1) / 2.0}]
select clear

# Rails
draw metal2 -31.0 8.9 31.0 12.0
draw metal2 -31.0 -10.0 31.0 -8.75
draw metal2 -31.0 6.2 31.0 7.3

# PBIAS row, M1 x6 M7 M7 M1 x6
# The two M7 units share the middle drain (column 7), so M7 has the centroid
# of M1 and its drain drops straight down to Y.
for {set k 0} {$k <= 14} {incr k 2} {
    set x [expr {($k - 7) * 4.29}]
    vias1 [expr {$x - 0.13}] [expr {$row_y - 0.4}] [expr {$x + 0.13}] [expr {$row_y + 0.76}]
}
foreach k {1 3 5 9 11 13} {
    set x [expr {($k - 7) * 4.29}]
    vbar metal1 $x 0.16 6.2 [expr {$row_y - 1.18}]
    vias1 [expr {$x - 0.13}] 6.25 [expr {$x + 0.13}] 7.25
}
vbar metal1 0 0.115 5.16 [expr {$row_y - 1.18}]
hbar metal1 [expr {$row_y + 1.14}] 0.115 -31.0 29.865
tie -30.0 [expr {$row_y + 1.57}] 30.0 [expr {$row_y + 1.74}]
draw metal1 -30.06 [expr {$row_y + 1.54}] 30.06 [expr {$row_y + 1.90}]
vias1 -29.9 [expr {$row_y + 1.57}] 29.9 [expr {$row_y + 1.87}]

# Follower M2, GATE sources up and X drains down
for {set k 0} {$k <= 40} {incr k} {
    set x [expr {$follower_x + ($k - 20) * 0.64}]
    if {$k % 2 == 0} {
        vias1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 4.94
    } else {
        vias1 [expr {$x - 0.13}] -4.94 [expr {$x + 0.13}] -0.3
    }
}
draw metal2 [expr {$follower_x - 13.0}] 0.2 [expr {$follower_x + 13.0}] 7.3
draw metal2 [expr {$follower_x - 12.4}] -6.75 [expr {$follower_x + 12.4}] -0.2
vias1 [expr {$follower_x - 12.3}] -6.72 [expr {$follower_x + 12.3}] -6.38

# Follower well on GATE
tie [expr {$follower_x - 12.9}] 5.745 [expr {$follower_x + 12.9}] 5.915
draw metal1 [expr {$follower_x - 12.96}] 5.715 [expr {$follower_x + 12.96}] 6.05
vias1 [expr {$follower_x - 12.8}] 5.745 [expr {$follower_x + 12.8}] 6.02

# IN on both gate rows
hbar metal1 5.32 0.115 [expr {$follower_x - 13.6}] [expr {$follower_x + 12.635}]
hbar metal1 -5.32 0.115 [expr {$follower_x - 13.6}] [expr {$follower_x + 12.635}]
vbar metal1 [expr {$follower_x - 13.45}] 0.15 -5.435 5.435
hbar metal1 0 0.2 -31.0 [expr {$follower_x - 13.3}]

# Shunt M4
# Its short fingers take gate contacts on alternate sides, so both rows go to Y.
foreach k {1 3} {
    set x [expr {$shunt_x + ($k - 2) * 0.48}]
    vias1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 4.94
}
foreach k {0 2 4} {
    set x [expr {$shunt_x + ($k - 2) * 0.48}]
    vias1 [expr {$x - 0.13}] -4.94 [expr {$x + 0.13}] -0.3
}
draw metal2 [expr {$shunt_x - 0.7}] 0.2 [expr {$shunt_x + 0.7}] 7.3
hbar metal1 5.275 0.115 [expr {$shunt_x - 0.385}] [expr {$shunt_x + 1.69}]
hbar metal1 -5.275 0.115 [expr {$shunt_x - 0.865}] [expr {$shunt_x + 1.69}]
vbar metal1 [expr {$shunt_x + 1.53}] 0.16 -5.39 5.39
tie [expr {$shunt_x - 1.0}] -5.87 [expr {$shunt_x + 1.0}] -5.7
draw metal1 [expr {$shunt_x - 1.06}] -5.96 [expr {$shunt_x + 1.06}] -5.64
vias1 [expr {$shunt_x - 0.95}] -5.93 [expr {$shunt_x + 0.95}] -5.67

# Level shift M6, sources and well on Y
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$shift_x + ($k - 4) * 0.64}]
    if {$k % 2 == 1} {
        vias1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 5.12
    } else {
        vias1 [expr {$x - 0.13}] -4.76 [expr {$x + 0.13}] -0.3
    }
}
tie [expr {$shift_x - 2.7}] 5.57 [expr {$shift_x + 2.7}] 5.74
draw metal1 [expr {$shift_x - 2.76}] 5.54 [expr {$shift_x + 2.76}] 5.86
vias1 [expr {$shift_x - 2.6}] 5.57 [expr {$shift_x + 2.6}] 5.83
draw metal2 [expr {$shunt_x + 1.35}] 0.2 [expr {$shift_x + 2.8}] 5.89
vias1 [expr {$shunt_x + 1.4}] 3.5 [expr {$shunt_x + 1.66}] 5.0
hbar metal1 -5.14 0.115 [expr {$shift_x - 2.395}] [expr {$shift_x + 2.395}]
vbar metal1 $shift_x 0.15 -6.75 -5.025

# VSS slab under M4 and M6
draw metal2 [expr {$shunt_x - 1.2}] -8.75 [expr {$shift_x + 2.8}] -0.2

# Sink M5
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$sink_x + ($k - 4) * 2.29}]
    if {$k % 2 == 0} {
        vias1 [expr {$x - 0.13}] [expr {$sink_y - 0.6}] [expr {$x + 0.13}] [expr {$sink_y + 0.29}]
    } else {
        vbar metal1 $x 0.115 -6.75 [expr {$sink_y - 0.655}]
    }
}
draw metal2 [expr {$sink_x - 9.9}] [expr {$sink_y - 0.66}] [expr {$sink_x + 9.36}] [expr {$sink_y + 0.35}]
draw metal2 [expr {$sink_x - 9.9}] -8.75 [expr {$sink_x - 8.6}] [expr {$sink_y + 0.35}]
tie [expr {$sink_x - 9.815}] [expr {$sink_y - 0.7}] [expr {$sink_x - 9.645}] [expr {$sink_y + 0.7}]
draw metal1 [expr {$sink_x - 9.895}] [expr {$sink_y - 0.76}] [expr {$sink_x - 9.565}] [expr {$sink_y + 0.76}]
vias1 [expr {$sink_x - 9.865}] [expr {$sink_y - 0.7}] [expr {$sink_x - 9.595}] [expr {$sink_y + 0.7}]
hbar metal1 [expr {$sink_y + 0.62}] 0.115 [expr {$sink_x - 8.995}] 31.0

# X bus and the resistor's X end
hbar metal1 -6.55 0.2 [expr {$follower_x - 12.4}] 26.17
vbar metal1 26.055 0.115 [expr {$resistor_y - 0.125}] -6.35

# Resistor's VSS end and ring
draw metal1 -26.2 [expr {$resistor_y - 0.9}] -25.8 [expr {$resistor_y + 0.125}]
tie -24.0 [expr {$resistor_y - 0.825}] 24.0 [expr {$resistor_y - 0.655}]
draw metal1 -26.2 [expr {$resistor_y - 0.9}] 24.06 [expr {$resistor_y - 0.58}]
vias1 -26.1 [expr {$resistor_y - 0.87}] 23.9 [expr {$resistor_y - 0.61}]

# Start-up hold, above the sink: M10 under the GATE rail with M8 beside it
# in one VIN well, M9 on the NBIAS strap, and C1 over them with its bottom
# plate (VSS) facing them. K is the gate of M10 and C1's top plate.
set hold_x 28.0
set hold_y 3.655
set m8_x 20.605
set m8_y 4.6
set m9_x 29.0
set m9_y -1.6
set c1_x 14.68
set c1_y 0.85
part sky130_fd_pr__pfet_01v8_lvt {w 2.5 l 0.5 nf 4} $hold_x $hold_y 2.235 2.165
part sky130_fd_pr__pfet_01v8 {w 0.42 l 8 nf 1} $m8_x $m8_y 4.8 1.125
part sky130_fd_pr__nfet_01v8 {w 1 l 1 nf 1} $m9_x $m9_y 1.3 1.37

# C1 turned sideways, so its top plate faces the devices
set c1 [place sky130_fd_pr__cap_mim_m3_1 {w 10 l 10 nx 1 ny 1} $c1_x $c1_y]
select cell $c1
sideways
select cell $c1
lassign [box values] x1 y1 x2 y2
move to [expr {$c1_x - ($x2 - $x1) / 2.0}] [expr {$c1_y - ($y2 - $y1) / 2.0}]
select clear

# VIN: M10's ring up to the PBIAS row's ring, M8's ring beside it, and the
# sources to their rings (M10's middle one through its lower bar)
tie 29.0 [expr {$row_y - 1.74}] 30.0 [expr {$row_y - 1.57}]
vbar metal1 29.5 0.115 [expr {$hold_y + 2.0}] [expr {$row_y - 1.6}]
draw metal1 24.7 4.45 25.95 4.75
draw metal1 25.9 3.5 26.5 3.8
draw metal1 29.5 3.5 30.1 3.8
via1 $hold_x 3.0
vbar metal2 $hold_x 0.15 1.415 3.16
via1 $hold_x [expr {$hold_y - 2.08}] h

# GATE: M10's drains up to the rail
foreach dx {-0.79 0.79} {
    via1 [expr {$hold_x + $dx}] 4.7
    vbar metal2 [expr {$hold_x + $dx}] 0.15 4.54 6.3
}

# K: M10's gates, M8's and M9's drains, and C1's top plate
draw metal1 [expr {$hold_x - 1.185}] [expr {$hold_y - 1.685}] [expr {$hold_x + 1.185}] [expr {$hold_y - 1.455}]
via1 27.0 [expr {$hold_y - 1.57}] h
vbar metal2 27.0 0.15 0.15 2.245
via1 16.46 $m8_y
vbar metal2 16.46 0.15 0.15 4.76
via1 28.355 $m9_y
vbar metal2 28.355 0.15 -1.76 0.45
hbar metal2 0.3 0.15 16.31 28.505
via2 22.1 0.3
via3 22.1 0.3
draw metal3 21.85 0.05 22.35 0.55
hbar metal4 0.3 0.15 [expr {$c1_x + 5.0}] 22.265

# PBIAS out past the row's ring and down to M9's and M8's gates
hbar metal1 [expr {$row_y + 1.14}] 0.115 29.8 30.915
vbar metal1 30.8 0.115 -1.0 [expr {$row_y + 1.255}]
via1 30.8 -0.825 h
hbar metal2 -0.825 0.13 29.0 30.96
via1 $m9_x -0.825 h
hbar metal1 0.9 0.115 23.85 30.915
via1 24.0 0.9 h
vbar metal2 24.0 0.15 0.74 4.2
via1 24.0 4.07 h

# NBIAS to M9's source, and M9's ring and C1's bottom plate to VSS
via1 29.645 $m9_y
vbar metal2 29.645 0.15 -4.14 -1.44
via1 29.645 -3.98
via1 27.785 -2.2
vbar metal2 27.785 0.15 -4.5 -2.04
draw metal3 9.0 -5.0 10.5 -4.2
via2 9.75 -4.75

# Ports
pin VIN metal2 -31.0 11.0 -29.0 12.0
pin VSS metal2 -31.0 -10.0 -29.0 -9.0
pin IN metal1 -31.0 -0.2 -30.5 0.2
pin GATE metal2 29.0 6.2 31.0 7.3
pin NBIAS metal1 30.5 [expr {$sink_y + 0.505}] 31.0 [expr {$sink_y + 0.735}]
pin PBIAS metal1 -31.0 [expr {$row_y + 1.025}] -30.5 [expr {$row_y + 1.255}]

gds write build/layout/euryldo_buf.gds
quit -noprompt
