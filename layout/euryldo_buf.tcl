# euryldo_buf: flipped-follower gate driver
source layout/draw.tcl

# Via1 array over an area, metal1 and metal2 with the extra enclosure
proc vias1 {x1 y1 x2 y2} {
    foreach layer {metal1 metal2} {
        draw $layer [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    }
    draw via1 $x1 $y1 $x2 $y2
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

# Ports
pin VIN metal2 -31.0 11.0 -29.0 12.0
pin VSS metal2 -31.0 -10.0 -29.0 -9.0
pin IN metal1 -31.0 -0.2 -30.5 0.2
pin GATE metal2 29.0 6.2 31.0 7.3
pin NBIAS metal1 30.5 [expr {$sink_y + 0.505}] 31.0 [expr {$sink_y + 0.735}]
pin PBIAS metal1 -31.0 [expr {$row_y + 1.025}] -30.5 [expr {$row_y + 1.255}]

gds write build/layout/euryldo_buf.gds
quit -noprompt
