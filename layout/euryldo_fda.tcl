source layout/draw.tcl

# Contacts with their metal pads, centred on x y
proc mcon {x y} {
    draw metal1 [expr {$x - 0.115}] [expr {$y - 0.185}] [expr {$x + 0.115}] [expr {$y + 0.185}]
    draw viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    cut via1 $x $y 0.13 metal1 0.13 0.16 metal2 0.16 0.13
}

proc via2 {x y} {
    cut via2 $x $y 0.14 metal2 0.185 0.14 metal3 0.2 0.2
}

proc via3 {x y} {
    cut via3 $x $y 0.16 metal3 0.2 0.2 metal4 0.2 0.2
}

# Stack from local interconnect up to the given metal
proc stack {x y top} {
    mcon $x $y
    if {$top >= 2} {via1 $x $y}
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
}

# The generator centres the bounding box, and a gate contact on one side only
# moves the diffusion off centre: shift so the diffusion centre lands on x y
proc device {type params x y} {
    set top [expr {[dict exists $params topc] ? [dict get $params topc] : 1}]
    set bottom [expr {[dict exists $params botc] ? [dict get $params botc] : 1}]
    set shift [expr {[string match *pfet* $type] ? 0.095 : 0.155}]
    place $type [dict merge {guard 0 viagate 0} $params] $x [expr {$y + ($top - $bottom) * $shift}]
}

# A row of devices of one size, centres given; returns the x of every
# source/drain column, left to right
proc row {type w l fingers centres y sides} {
    set pitch [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    set xs {}
    foreach nf $fingers x $centres side $sides {
        device $type [dict merge [list w $w l $l nf $nf] $side] $x $y
        for {set k 0} {$k <= $nf} {incr k} {
            lappend xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
    }
    return $xs
}

# Source/drain columns: S runs in metal1 to the rail at yrail, a net name
# gets a via onto that net's bus, - is left as drawn
proc columns {xs nets ydiff yrail buses} {
    foreach x $xs net $nets {
        if {$net eq "S"} {
            draw metal1 [expr {$x - 0.115}] [expr {min($ydiff, $yrail)}] [expr {$x + 0.115}] [expr {max($ydiff, $yrail)}]
        } elseif {$net ne "-"} {
            via1 $x [dict get $buses $net]
        }
    }
}

# Tap rail under a metal1 supply bus
proc rail {tap x1 x2 y} {
    set contact [dict get {psd psc nsd nsc} $tap]
    draw $tap $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    draw locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    draw $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    draw metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    draw viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc bus {layer x1 x2 y width} {
    draw $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc track {x y1 y2} {
    draw metal3 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

# Span of a gate contact row beside a diffusion of width w centred on y,
# on the side given by +1 (above) or -1 (below)
proc contact {y w side type} {
    # 0.19 off an nfet, 0.235 off a pfet, 0.17 tall
    set gap [expr {$type eq "p" ? 0.235 : 0.19}]
    set edge [expr {$y + $side * ($w / 2.0 + $gap)}]
    return [list [expr {min($edge, $edge + $side * 0.17)}] [expr {max($edge, $edge + $side * 0.17)}]]
}

# Gate strap in local interconnect
proc strap {x1 x2 span} {
    draw locali $x1 [lindex $span 0] $x2 [lindex $span 1]
}

proc middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# Gate contacts below a row strapped from x1 to x2 and taken up to metal2
# at x; returns the contact row's span
proc gate_strap {y w type x1 x2 x} {
    set span [contact $y $w -1 $type]
    strap $x1 $x2 $span
    mcon $x [middle $span]
    via1 $x [middle $span]
    return $span
}

# Diode: the drain column at x strapped to the gate contacts above the
# diffusion, whose strap runs on to the middle finger's pad
proc diode {x y w type} {
    set pad [contact $y $w 1 $type]
    strap [expr {$x - 0.085}] 0.42 $pad
    draw metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[lindex $pad 1] + 0.1}]
    mcon $x [middle $pad]
}

load euryldo_fda

# Rows, bottom to top, with their diffusion centres
set y_rail_a -0.1
set y_nr 2.70
set y_nb 6.30
set y_rail_b 7.28
set y_mn 8.58
set y_mp 10.78
set y_rail_c 12.08
set y_p1 13.88
set y_p2 17.08
set y_rail_d 18.56

# Mon Mon | Mnr | Mon Mon (W 4, L 1): SN strap below, Mnr contact on top
set xs [row sky130_fd_pr__nfet_01v8 4 1 {2 1 2} {-2.535 0 2.535} $y_nr {{topc 0} {botc 0} {topc 0}}]
columns $xs {S N3 S BN S S N3 S} $y_nr $y_rail_a [dict create N3 [expr {$y_nr - 0.7}] BN [expr {$y_nr + 0.7}]]

# Mnr gate to drain
set diode [lindex $xs 3]
diode $diode $y_nr 4 n

# SN out to the right
gate_strap $y_nr 4 n -3.7 4.485 4.4
bus metal2 -3.18 8.975 [expr {$y_nr - 0.7}] 0.3
bus metal2 $diode 12.2 [expr {$y_nr + 0.7}] 0.3
rail psd -18.0 4.0 $y_rail_a

# Msub x6 | Mbs | Msub x6 (W 1, L 2): NBIAS strap below
set xs [row sky130_fd_pr__nfet_01v8 1 2 {6 1 6} {-8.615 0 8.615} $y_nb {{topc 0} {topc 0} {topc 0}}]
set n1 [expr {$y_nb - 0.32}]
set b [expr {$y_nb + 0.32}]
columns $xs {S N1 S N1 S N1 S B S S N1 S N1 S N1 S} $y_nb $y_rail_b [dict create N1 $n1 B $b]
set nbias [gate_strap $y_nb 1 n -16.185 15.6 -16.1]
bus metal2 [lindex $xs 1] [lindex $xs end-1] $n1 0.26
bus metal2 [lindex $xs 7] 10.7 $b 0.26
rail psd -18.0 16.0 $y_rail_b

# Mn1 in the middle of Mn2 and Mn3; drains G O O G repeated so both outputs
# see the same gradient
set half {S G S O S O S G S G S O S O S G S G S O S O S G S}
set xs [row sky130_fd_pr__nfet_01v8 1 0.18 {24 1 24} {-6.6 0 6.6} $y_mn {{} {} {}}]
set gate_n [expr {$y_mn + 0.25}]
set out_n [expr {$y_mn - 0.25}]
columns $xs [concat $half - S $half] $y_mn $y_rail_b [dict create G $gate_n O $out_n]
set top [contact $y_mn 1 1 n]
set bottom [contact $y_mn 1 -1 n]
strap -12.9 12.9 $top
strap -12.9 12.9 $bottom
draw locali -12.9 [lindex $bottom 0] -12.73 [lindex $top 1]
draw locali 12.73 [lindex $bottom 0] 12.9 [lindex $top 1]

# N1 leaves through the Mn1 drain, which keeps its wiring short
set n1_tap [expr {[lindex $top 1] + 0.16}]
draw metal1 -0.355 $y_mn -0.125 $n1_tap
mcon -0.24 [middle $top]
via1 -0.24 $n1_tap
via2 -0.24 $n1_tap
bus metal2 -14.2 [lindex $xs end-1] $gate_n 0.35
bus metal2 -15.2 [lindex $xs end-1] $out_n 0.35

# Mp3 in the middle of Mp5 and Mp4, one OUT drain in four
set half {S G S G S O S G S G S O S G S G S}
set xs [row sky130_fd_pr__pfet_01v8 1 0.18 {16 1 16} {-4.68 0 4.68} $y_mp {{} {} {}}]
set gate_p [expr {$y_mp - 0.25}]
set out_p [expr {$y_mp + 0.25}]
columns $xs [concat $half S - $half] $y_mp $y_rail_c [dict create G $gate_p O $out_p]
set top [contact $y_mp 1 1 p]
set bottom [contact $y_mp 1 -1 p]
strap -8.7 9.06 $top
strap -8.7 9.06 $bottom
draw locali 8.89 [lindex $bottom 0] 9.06 [lindex $top 1]

# Mp3 gate to drain, N3 out to the right
draw metal1 0.125 [expr {[lindex $bottom 0] - 0.1}] 0.355 $y_mp
mcon 0.24 [middle $bottom]
stack 8.975 [middle $bottom] 3
set n3_tap [middle $bottom]
bus metal2 -14.2 [lindex $xs end-1] $gate_p 0.35
bus metal2 -15.2 [lindex $xs end-1] $out_p 0.35
rail nsd -18.0 9.0 $y_rail_c

# Mo x4 | Mpr | Mo x4 (W 2, L 1): SP strap below, Mpr contact on top
set xs [row sky130_fd_pr__pfet_01v8 2 1 {4 1 4} {-3.825 0 3.825} $y_p1 {{topc 0} {botc 0} {topc 0}}]
set n1_p [expr {$y_p1 - 0.5}]
set b_p [expr {$y_p1 + 0.5}]
columns $xs {S N1 S N1 S B S S N1 S N1 S} $y_p1 $y_rail_c [dict create N1 $n1_p B $b_p]

# Mpr gate to drain
set diode [lindex $xs 5]
diode $diode $y_p1 2 p

# SP out to the right, clear of the rail
set sp [contact $y_p1 2 -1 p]
strap -6.6 7.085 $sp
draw locali 6.915 [lindex $sp 0] 7.085 [expr {$y_p1 - 0.7}]
stack 7.0 [expr {$y_p1 - 0.8}] 3
bus metal2 [lindex $xs 1] [lindex $xs end-1] $n1_p 0.3
bus metal2 $diode 10.7 $b_p 0.3

# Mpsub x3 | Mbp | Mpsub x3 (W 2, L 4): PBIAS strap below
set xs [row sky130_fd_pr__pfet_01v8 2 4 {3 1 3} {-9.18 0 9.18} $y_p2 {{topc 0} {topc 0} {topc 0}}]
set n3_p [expr {$y_p2 - 0.5}]
set bn_p [expr {$y_p2 + 0.5}]
columns $xs {S N3 S N3 BN S N3 S N3 S} $y_p2 $y_rail_d [dict create N3 $n3_p BN $bn_p]
set pbias [gate_strap $y_p2 2 p -16.335 15.8 -16.25]
bus metal2 [lindex $xs 1] [lindex $xs end-1] $n3_p 0.3
bus metal2 [lindex $xs 4] 12.2 $bn_p 0.3
rail nsd -18.0 16.0 $y_rail_d
draw nwell -18.3 [expr {$y_mp - 1.0}] 16.3 [expr {$y_rail_d + 0.39}]

# Tracks between the rows
foreach {x ys} [list -0.24 [list $n1 $n1_tap $n1_p] 8.975 [list [expr {$y_nr - 0.7}] $n3_tap $n3_p] \
        10.5 [list $b $b_p] 12.0 [list [expr {$y_nr + 0.7}] $bn_p] -14.0 [list $gate_n $gate_p] \
        -15.0 [list $out_n $out_p]] {
    track $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {via2 $x $y}
}

# Rb (two segments, ends at the top) and Rn (four, ends at the bottom)
place sky130_fd_pr__res_high_po_0p35 {l 12.5 nx 2 guard 0} 17.6 10.33
draw metal1 17.06 2.03 18.14 2.4
place sky130_fd_pr__res_high_po_0p35 {l 15 nx 4 guard 0} 20.5 9.28
draw metal1 19.13 18.46 20.21 18.83
draw metal1 20.79 18.46 21.87 18.83
draw metal1 19.96 -0.27 21.04 0.1

# Capacitors: C1 above the rows, C2 beside them, Cb and Cbn below.
# Units of one capacitor share their bottom plate in metal3; their top plates
# are reached in metal4 from outside, past the bottom plate's via3 strips.
place sky130_fd_pr__cap_mim_m3_1 {w 28.5 l 17.96 nx 2 ny 1} 11.96 29.38
draw metal3 11.36 20.2 12.56 38.56
place sky130_fd_pr__cap_mim_m3_1 {w 16 l 16 nx 1 ny 1} 33.99 10.75
draw metal3 40.0 18.95 42.92 20.2
place sky130_fd_pr__cap_mim_m3_1 {w 18 l 28.125 nx 2 ny 2} 1.46 -32.33
draw metal3 0.86 -62.06 2.06 -3.2
place sky130_fd_pr__cap_mim_m3_1 {w 18 l 28.445 nx 1 ny 2} 32.99 -32.65

# SP: strap, Rb and the C1 top plates
track 7.0 [expr {$y_p1 - 0.8}] 18.8
via3 7.0 18.8
draw metal4 6.8 18.6 17.385 19.1
draw metal4 7.5 18.6 9.0 21.0
draw metal4 13.5 18.6 15.0 21.0
via1 17.185 17.0
via2 17.185 17.0
via3 17.185 17.0
draw metal3 16.935 16.75 17.435 17.25
draw metal4 16.985 17.0 17.385 19.1

# B: Mpr, Mbs, Rb and the Cb top plates
track 10.5 -1.75 18.9
draw metal3 10.3 18.5 18.215 18.9
via1 18.015 17.2
via2 18.015 17.2
draw metal3 17.815 17.2 18.215 18.9
via3 10.5 -1.75
draw metal4 -10.06 -2.6 -9.54 -1.8
draw metal4 11.0 -2.6 11.52 -1.8
draw metal4 -10.06 -2.3 11.52 -1.8

# BN: Mbp, Mnr, Rn and the Cbn top plates
track 12.0 -1.0 [expr {$y_nr + 0.7}]
draw metal3 11.8 -1.2 19.455 -0.8
via1 19.255 1.4
via2 19.255 1.4
draw metal3 19.055 -1.2 19.455 1.4
via3 19.255 -1.0
draw metal4 19.055 -2.3 19.455 -1.0
draw metal4 19.055 -2.3 32.52 -1.8
draw metal4 32.0 -2.6 32.52 -1.8

# SN: strap, Rn and the C2 top plate
draw metal2 4.24 0.255 26.2 0.605
via1 21.745 0.43
via2 26.0 0.43
via3 26.0 0.43
draw metal3 25.75 0.18 26.25 0.68
draw metal4 25.8 0.23 26.2 3.5

# Supplies joined on the left, VSS on to the Cbn bottom plate and VIN to Cb
draw metal1 -18.0 -1.4 -17.4 [expr {$y_rail_b + 0.3}]
draw metal1 -18.0 [expr {$y_rail_c - 0.3}] -17.4 [expr {$y_rail_d + 0.3}]
draw metal1 -18.0 -1.4 24.2 -1.0
via1 24.0 -1.2
via2 24.0 -1.2
track 24.0 -3.5 -1.2
via1 -17.7 13.0
via2 -17.7 13.0
draw metal3 -18.9 12.8 -17.5 13.2
draw metal3 -18.9 -3.5 -18.5 13.2

# Ports at the left edge, VOUT between C1 and C2
bus metal2 -19.0 -14.2 $gate_n 0.35
bus metal2 -19.0 -15.2 $out_n 0.35
bus metal2 -19.0 -16.1 [middle $nbias] 0.26
bus metal2 -19.0 -16.25 [middle $pbias] 0.26
pin VIN metal1 -18.0 14.0 -17.4 15.0
pin VSS metal1 -18.0 3.0 -17.4 4.0
pin VOUT metal3 40.0 18.95 42.92 20.2
pin GATE metal2 -19.0 [expr {$gate_n - 0.175}] -18.5 [expr {$gate_n + 0.175}]
pin OUT metal2 -19.0 [expr {$out_n - 0.175}] -18.5 [expr {$out_n + 0.175}]
pin NBIAS metal2 -19.0 [expr {[middle $nbias] - 0.13}] -18.5 [expr {[middle $nbias] + 0.13}]
pin PBIAS metal2 -19.0 [expr {[middle $pbias] - 0.13}] -18.5 [expr {[middle $pbias] + 0.13}]

gds write build/layout/euryldo_fda.gds
quit -noprompt
