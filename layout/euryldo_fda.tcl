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
    cut via3 $x $y 0.16 metal3 0.25 0.25 metal4 0.2 0.2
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

proc pitch {l} {
    return [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
}

# A row of devices of one size, centres given; returns the x of every
# source/drain column, left to right
proc row {type w l fingers centres y sides} {
    set xs {}
    foreach nf $fingers x $centres side $sides {
        device $type [dict merge [list w $w l $l nf $nf] $side] $x $y
        for {set k 0} {$k <= $nf} {incr k} {
            lappend xs [expr {$x + ($k - $nf / 2.0) * [pitch $l]}]
        }
    }
    return $xs
}

# Centre of a device of nf fingers whose first column is at x
proc after {x nf l} {
    return [expr {$x + $nf * [pitch $l] / 2.0}]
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

# The kit's poly resistor of nx segments centred on x y, turned to run
# along x when asked; returns the centre line of each segment
proc resistor {l nx x y turn} {
    set inst [place sky130_fd_pr__res_high_po_0p35 [list l $l nx $nx guard 0] $x $y]
    if {$turn} {
        select cell $inst
        rotate 90
        lassign [box values] x1 y1 x2 y2
        move to [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
        select clear
    }
    set lines {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend lines [expr {($turn ? $y : $x) + ($k - ($nx - 1) / 2.0) * 0.83}]
    }
    return $lines
}

# One MIM unit with the lower left corner of its bottom plate at x y. The
# kit brings the bottom plate up to metal4 on a strip at the right side;
# flip puts that strip on the left, so two units can face each other with
# their top plates
proc mim {w l x y flip} {
    set inst [place sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1] 0 0]
    select cell $inst
    if {$flip} {sideways}
    lassign [box values] x1 y1 x2 y2
    move to $x $y
    select clear
}

# A wire through the given points, each leg square-ended by the half width
proc path {layer half args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        draw $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

load euryldo_fda

# Rows, bottom to top, with their diffusion centres
set y_rail_a 0.0
set y_a 2.0
set y_rail_b 3.5
set y_b 5.0
set y_rail_c 6.8

# Mk x11 | Mbf x4 | Mk x11 (L 0.5), Mk at W 1 and Mbf at W 0.6 on one
# centre line: FD strap below, BF pads on top
set x_mbf 28.0
set x_mk1 [expr {$x_mbf - 2 * 0.79 - 0.6 - 11 * 0.79 / 2.0}]
set x_mk2 [expr {$x_mbf + 2 * 0.79 + 0.6 + 11 * 0.79 / 2.0}]
set mk_xs [row sky130_fd_pr__nfet_01v8 1 0.5 {11 11} [list $x_mk1 $x_mk2] $y_a {{topc 0} {topc 0}}]
set mbf_xs [row sky130_fd_pr__nfet_01v8 0.6 0.5 {4} [list $x_mbf] $y_a {{botc 0}}]
set xs [concat [lrange $mk_xs 0 11] $mbf_xs [lrange $mk_xs 12 end]]
set no_a [expr {$y_a - 0.32}]
set bf_a [expr {$y_a + 0.32}]
columns $xs {NO S NO S NO S NO S NO S NO S  S BF S BF S  S NO S NO S NO S NO S NO S NO} \
    $y_a $y_rail_a [dict create NO $no_a BF $bf_a]
set mk_first [lindex $xs 0]
set mk_last [lindex $xs end]
set fd [contact $y_a 1 -1 n]
strap [expr {$mk_first - 0.2}] [expr {$mk_last + 0.6}] $fd
bus metal2 $mk_first $mk_last $no_a 0.26
rail psd [expr {$mk_first - 0.6}] [expr {$mk_last + 0.6}] $y_rail_a

# Mbf gates to its drains
set bf_pad [contact $y_a 0.6 1 n]
set x1 [lindex $xs 12]
set x2 [lindex $xs 16]
strap $x1 $x2 $bf_pad
draw metal1 [expr {[lindex $xs 13] - 0.115}] $y_a [expr {[lindex $xs 13] + 0.115}] [lindex $bf_pad 1]
mcon [lindex $xs 13] [middle $bf_pad]
bus metal2 [lindex $xs 13] [lindex $xs 15] $bf_a 0.26
set a_xs $xs

# NBIAS units in one diffusion (W 1, L 2), drains in pairs:
# Mcs Mcs | Msub Msub Mbs Mbs Msub Msub | Mhd, so Mbs shares the centroid of Msub
set x_b 22.1
set xs [row sky130_fd_pr__nfet_01v8 1 2 {16} [list $x_b] $y_b {{topc 0}}]
set no_b [expr {$y_b - 0.32}]
set b_b [expr {$y_b + 0.32}]
set top_b [expr {$y_b + 0.85}]
columns $xs {VC S VC S NO S NO S B S B S NO S NO S HR} $y_b $y_rail_b \
    [dict create NO $no_b B $b_b VC $top_b HR $top_b]
foreach k {0 2 16} {
    set x [lindex $xs $k]
    draw metal1 [expr {$x - 0.115}] $y_b [expr {$x + 0.115}] [expr {$top_b + 0.16}]
}
set nbias_b [contact $y_b 1 -1 n]
strap [expr {[lindex $xs 0] - 0.9}] [lindex $xs end] $nbias_b
bus metal2 [lindex $xs 4] [lindex $xs 14] $no_b 0.26
bus metal2 [lindex $xs 8] [lindex $xs 10] $b_b 0.26
bus metal2 [lindex $xs 0] [lindex $xs 2] $top_b 0.26
set vc_b [lindex $xs 0]
set hr_b [lindex $xs 16]
rail psd [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}] $y_rail_b

# Sinks and comparator, tops level so that N1 stays one short bar:
# Mhf Mn2 x3 | Mcn (lvt, W 20 as 4 x 5) | Mkf | Mn3, with Mcp (lvt, W 8 as
# 4 x 2) in its own well on PO above Mcn
set y_c_top 12.7
set y_n1 12.965
set y_sink [expr {$y_c_top - 0.5}]
set x_sink 34.41
set xs [row sky130_fd_pr__nfet_01v8 1 0.18 {4} [list $x_sink] $y_sink {{}}]
set gs_c $y_sink
set hf_c $y_sink
columns $xs {HF S GS S GS} $y_sink $y_rail_c [dict create HF $hf_c GS $gs_c]
set top [contact $y_sink 1 1 n]
set bottom [contact $y_sink 1 -1 n]
set x_link [expr {[lindex $xs end] + 0.34}]
strap [lindex $xs 0] [expr {$x_link + 0.085}] $top
strap [lindex $xs 0] [expr {$x_link + 0.085}] $bottom
draw locali [expr {$x_link - 0.085}] [lindex $bottom 0] [expr {$x_link + 0.085}] [lindex $top 1]
mcon $x_link [middle $top]
bus metal2 [lindex $xs 2] [lindex $xs 4] $gs_c 0.26
set sink_xs $xs

set x_mcn [expr {$x_link + 0.39 + 2 * 0.79}]
set y_mcn [expr {$y_c_top - 2.5}]
set xs [row sky130_fd_pr__nfet_01v8_lvt 5 0.5 {4} [list $x_mcn] $y_mcn {{topc 0}}]
set no_c [expr {$y_mcn - 2.0}]
columns $xs {NO - NO - NO} $y_mcn $y_rail_c [dict create NO $no_c]
foreach k {1 3} {
    set x [lindex $xs $k]
    draw metal1 [expr {$x - 0.115}] $y_mcn [expr {$x + 0.115}] [expr {$y_n1 + 0.115}]
}
set nbias_c [contact $y_mcn 5 -1 n]
set x_nbias [expr {[lindex $xs end] + 0.5}]
strap [expr {[lindex $xs 0] - 0.1}] [expr {$x_nbias + 0.085}] $nbias_c
stack $x_nbias [middle $nbias_c] 2
bus metal2 [lindex $xs 0] [lindex $xs end] $no_c 0.26
set mcn_xs $xs

set x_mkf [expr {[lindex $xs end] + 1.33}]
set xs [row sky130_fd_pr__nfet_01v8 1 0.18 {1} [list $x_mkf] $y_sink {{topc 0}}]
draw metal1 [expr {[lindex $xs 0] - 0.115}] $y_sink [expr {[lindex $xs 0] + 0.115}] [expr {$y_n1 + 0.115}]
columns $xs {- S} $y_sink $y_rail_c {}
# HR taken down past the drain column, clear of the source's metal
set hr_pad [contact $y_sink 1 -1 n]
set x_hr [expr {[lindex $xs 0] - 0.005}]
set y_hr [expr {[lindex $hr_pad 0] - 0.4}]
draw locali [expr {$x_hr - 0.085}] [expr {$y_hr - 0.085}] [expr {$x_mkf - 0.1}] [lindex $hr_pad 1]
stack $x_hr $y_hr 2
set mkf_xs $xs

set x_mn3 [expr {[lindex $xs end] + 0.145 + 0.27 + 0.145 + 0.645}]
set y_mn3 [expr {$y_c_top - 0.21}]
set xs [row sky130_fd_pr__nfet_01v8 0.42 1 {1} [list $x_mn3] $y_mn3 {{botc 0}}]
columns $xs {OUT S} $y_mn3 $y_rail_c [dict create OUT $y_mn3]
mcon $x_mn3 $y_n1
set mn3_xs $xs

# N1: Mcn's drains, the sink gates, Mkf's drain and Mn3's gate
draw metal1 [expr {$x_link - 0.115}] [expr {$y_n1 - 0.115}] [expr {$x_mn3 + 0.115}] [expr {$y_n1 + 0.115}]

rail psd 0.0 [expr {[lindex $mn3_xs end] + 0.4}] $y_rail_c

# Clamp Mc x20 | Mcr x4 | Mc x20 (lvt, W 1, L 0.35), the replica in its
# own well on VR between the two halves on GATE, VC strap below
set y_d 13.35
set y_rail_d 14.35
set x_mc1 7.025
set x_mcr 16.625
set x_mc2 26.225
set vc_d [contact $y_d 1 -1 p]
set xs [row sky130_fd_pr__pfet_01v8_lvt 1 0.35 {20 4 20} [list $x_mc1 $x_mcr $x_mc2] $y_d {{topc 0} {topc 0} {topc 0}}]
set half {S GS S GS S GS S GS S GS S GS S GS S GS S GS S GS S}
columns $xs [concat $half {S - S - S} $half] $y_d $y_rail_d [dict create GS $y_d]
foreach k {22 24} {
    set x [lindex $xs $k]
    draw metal1 [expr {$x - 0.115}] [middle $vc_d] [expr {$x + 0.115}] $y_d
    mcon $x [middle $vc_d]
}
strap [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] $vc_d
bus metal2 [lindex $xs 1] $x_sink $y_d 0.26
draw metal2 [expr {$x_sink - 0.13}] $gs_c [expr {$x_sink + 0.13}] $y_d
set mc_xs $xs

# Wells: GATE, VR, GATE, each with its tap rail on top
set well_bottom [expr {$y_d - 1.0}]
set well_top [expr {$y_rail_d + 0.385}]
foreach {x1 x2} [list [expr {[lindex $xs 0] - 0.325}] [expr {[lindex $xs 20] + 0.325}] \
        [expr {[lindex $xs 21] - 0.325}] [expr {[lindex $xs 25] + 0.325}] \
        [expr {[lindex $xs 26] - 0.325}] [expr {[lindex $xs 46] + 0.325}]] {
    draw nwell $x1 $well_bottom $x2 $well_top
    rail nsd [expr {$x1 + 0.18}] [expr {$x2 - 0.18}] $y_rail_d
}

# Mcp (lvt, W 2, L 0.35, 4 fingers) with NBIAS pads on top and its PO tap
# on the left
set y_mcp 14.35
set xs [row sky130_fd_pr__pfet_01v8_lvt 2 0.35 {4} [list $x_mcn] $y_mcp {{botc 0}}]
foreach k {1 3} {
    set x [lindex $xs $k]
    draw metal1 [expr {$x - 0.115}] [expr {$y_n1 - 0.115}] [expr {$x + 0.115}] $y_mcp
}
set nbias_p [contact $y_mcp 2 1 p]
strap [expr {[lindex $xs 0] - 0.1}] [expr {$x_nbias + 0.085}] $nbias_p
stack $x_nbias [middle $nbias_p] 2
vbar metal2 $x_nbias 0.13 [middle $nbias_c] [middle $nbias_p]
set x_tap [expr {[lindex $xs 0] - 0.62}]
draw nsd [expr {$x_tap - 0.205}] [expr {$y_mcp - 1.0}] [expr {$x_tap + 0.205}] [expr {$y_mcp + 0.85}]
draw locali [expr {$x_tap - 0.085}] [expr {$y_mcp - 0.92}] [expr {$x_tap + 0.085}] [expr {$y_mcp + 0.77}]
draw nsc [expr {$x_tap - 0.085}] [expr {$y_mcp - 0.8}] [expr {$x_tap + 0.085}] [expr {$y_mcp + 0.65}]
draw locali $x_tap [expr {$y_mcp - 0.085}] [lindex $xs 0] [expr {$y_mcp + 0.085}]
draw nwell [expr {$x_tap - 0.385}] [expr {$y_c_top + 0.34}] [lindex $xs 0] [expr {$y_mcp + 1.505}]
set mcp_xs $xs

# VIN well rows
set y_rail_e 17.51
set y_e 20.46
set y_rail_f 23.6
set y_f 25.0
set y_rail_g 26.3
set y_g 28.25
set y_rail_h 29.8
set y_h 31.75
set y_rail_i 33.3

# Mo x8 | Mpr x4 | Mo x8 (W 4, L 1): SP strap below, Mpr pads on top
set x_mo2 [expr {[lindex $mcp_xs end] - 4 * 1.29}]
set x_mpr [expr {$x_mo2 - 4 * 1.29 - 0.6 - 2 * 1.29}]
set x_mo1 [expr {$x_mpr - 2 * 1.29 - 0.6 - 4 * 1.29}]
set xs [row sky130_fd_pr__pfet_01v8 4 1 {8 4 8} [list $x_mo1 $x_mpr $x_mo2] $y_e {{topc 0} {botc 0} {topc 0}}]
set half {S PO S PO S PO S PO S}
set po_e [expr {$y_e - 1.0}]
set b_e [expr {$y_e + 1.0}]
columns $xs [concat $half {S B S B S} $half] $y_e $y_rail_e [dict create PO $po_e B $b_e]
set sp_e [contact $y_e 4 -1 p]
strap [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] $sp_e
set b_pad [contact $y_e 4 1 p]
strap [lindex $xs 9] [lindex $xs 13] $b_pad
draw metal1 [expr {[lindex $xs 10] - 0.115}] $y_e [expr {[lindex $xs 10] + 0.115}] [expr {[lindex $b_pad 1] + 0.1}]
mcon [lindex $xs 10] [middle $b_pad]
bus metal2 [lindex $xs 1] [lindex $xs end-1] $po_e 0.3
bus metal2 [lindex $xs 10] [lindex $xs 12] $b_e 0.3
set mo_xs $xs

# Mp5 x24, Mp3, Mp4 x8 (W 1, L 0.18), one OUT drain in four
set half {S G S G S O S G S G S O S G S G S}
set x_mp 9.0
set xs [row sky130_fd_pr__pfet_01v8 1 0.18 {16 1 16} [list [expr {$x_mp - 4.68}] $x_mp [expr {$x_mp + 4.68}]] $y_f {{} {} {}}]
set gate_f [expr {$y_f - 0.25}]
set out_f [expr {$y_f + 0.25}]
columns $xs [concat $half S - $half] $y_f $y_rail_g [dict create G $gate_f O $out_f]
set mp_xs $xs

# Mpsub x3 | Mbp | Mpsub x3 (W 2, L 4): PBIAS strap below
set x_g 16.0
set xs [row sky130_fd_pr__pfet_01v8 2 4 {3 1 3} [list [expr {$x_g - 9.18}] $x_g [expr {$x_g + 9.18}]] $y_g {{topc 0} {topc 0} {topc 0}}]
set n3_g [expr {$y_g - 0.5}]
set bn_g [expr {$y_g + 0.5}]
columns $xs {S N3 S N3 BN S N3 S N3 S} $y_g $y_rail_h [dict create N3 $n3_g BN $bn_g]
bus metal2 [lindex $xs 1] [lindex $xs end-1] $n3_g 0.3
set pbias_g [contact $y_g 2 -1 p]
strap [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] $pbias_g
set g_xs $xs

# Mbfs x4 and Mhu (W 2, L 4): PBIAS strap below
set x_h 10.255
set xs [row sky130_fd_pr__pfet_01v8 2 4 {4 1} [list $x_h [expr {$x_h + 2 * 4.29 + 0.6 + 2.145}]] $y_h {{topc 0} {topc 0}}]
set bf_h [expr {$y_h - 0.5}]
set hf_h [expr {$y_h + 0.5}]
columns $xs {S BF S BF S S HF} $y_h $y_rail_i [dict create BF $bf_h HF $hf_h]
set pbias_h [contact $y_h 2 -1 p]
strap [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] $pbias_h
set h_xs $xs

# Mon x2 | Mnr | Mon x2 (W 4, L 1): SN strap below, Mnr pad on top
set y_on [expr {$y_rail_c + 2.9}]
set x_on 4.4
set xs [row sky130_fd_pr__nfet_01v8 4 1 {2 1 2} [list [expr {$x_on - 2.535}] $x_on [expr {$x_on + 2.535}]] $y_on {{topc 0} {botc 0} {topc 0}}]
set n3_c [expr {$y_on - 0.7}]
set bn_c [expr {$y_on + 0.7}]
columns $xs {S N3 S BN S S N3 S} $y_on $y_rail_c [dict create N3 $n3_c BN $bn_c]
set sn_c [contact $y_on 4 -1 n]
strap [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] $sn_c
set pad [contact $y_on 4 1 n]
set x [lindex $xs 3]
strap [expr {$x - 0.085}] [expr {$x_on + 0.5}] $pad
draw metal1 [expr {$x - 0.115}] $y_on [expr {$x + 0.115}] [expr {[lindex $pad 1] + 0.1}]
mcon $x [middle $pad]
bus metal2 [lindex $xs 1] [lindex $xs end-1] $n3_c 0.3
bus metal2 $x [lindex $xs end] $bn_c 0.3
set on_xs $xs

# Mrf (W 3, L 0.18), left of Mo in the VIN well
set x_mrf 8.0
set xs [row sky130_fd_pr__pfet_01v8 3 0.18 {1} [list $x_mrf] $y_e {{topc 0}}]
columns $xs {S VR} $y_e $y_rail_e [dict create VR $y_e]
set mrf_xs $xs

# Release sink: Mrb (L 2) | Mrd, Msink x10 (L 0.15) on their own rail
# above C2, RS straps above and below, Mrm under the Mp row
set y_rel 0.0
set y_rail_r -1.45
set x_mrb 1.0
set xs [row sky130_fd_pr__nfet_01v8 1 2 {1} [list $x_mrb] $y_rel {{topc 0}}]
columns $xs {S -} $y_rel $y_rail_r {}
set x_rs [lindex $xs end]

set vout_r [expr {$y_rel - 0.25}]
set x_msink [after [expr {$x_rs + 0.6}] 11 0.15]
set xs [row sky130_fd_pr__nfet_01v8 1 0.15 {11} [list $x_msink] $y_rel {{}}]
columns $xs {- S V S V S V S V S V S} $y_rel $y_rail_r [dict create V $vout_r]
set rs_r [contact $y_rel 1 1 n]
set bottom [contact $y_rel 1 -1 n]
set x_rsl [expr {[lindex $xs end] + 0.34}]
strap [expr {$x_rs - 0.085}] [expr {$x_rsl + 0.085}] $rs_r
strap [lindex $xs 0] [expr {$x_rsl + 0.085}] $bottom
draw locali [expr {$x_rsl - 0.085}] [lindex $bottom 0] [expr {$x_rsl + 0.085}] [lindex $rs_r 1]
rail psd -1.3 [expr {[lindex $xs end] + 0.6}] $y_rail_r
set release_xs $xs

# Mrd gate to drain
draw metal1 [expr {[lindex $xs 0] - 0.115}] $y_rel [expr {[lindex $xs 0] + 0.115}] [middle $rs_r]
mcon [lindex $xs 0] [middle $rs_r]

# Mrm, its gate up to the Mp row's lower strap
set x_mrm [expr {$x_rs - 0.24}]
set y_mrm 22.6
set xs [row sky130_fd_pr__pfet_01v8 1 0.18 {1} [list $x_mrm] $y_mrm {{botc 0}}]
columns $xs {S -} $y_mrm $y_rail_e {}
set n3_r [contact $y_mrm 1 1 p]
draw locali [expr {$x_mrm - 0.085}] [lindex $n3_r 0] [expr {$x_mrm + 0.085}] [lindex [contact $y_f 1 -1 p] 1]

# Rn (four segments of 15 um) between the rising half and the sinks, Rf
# (6 um) left of Mk, Rb (two of 12.5 um) up the right edge
set rn [resistor 15 4 21.0 [expr {$y_on + 0.05}] 1]
set rf [resistor 6 1 8.0 $y_a 1]
set rb_top 33.0
set rb [resistor 12.5 2 43.3 25.0 0]

# VIN well and its rails
set vin_x1 0.4
set vin_x2 [expr {[lindex $mo_xs end] + 0.6}]
foreach y [list $y_rail_e $y_rail_g $y_rail_h $y_rail_i] {
    rail nsd $vin_x1 $vin_x2 $y
}
draw nwell [expr {$vin_x1 - 0.4}] [expr {$y_rail_e - 0.385}] [expr {$vin_x2 + 0.18}] [expr {$y_rail_i + 0.385}]

# Supplies: VSS rails joined at the row ends, VIN rails on the left
draw metal1 [expr {$mk_first - 0.58}] $y_rail_a [expr {$mk_first - 0.33}] $y_rail_b
draw metal1 40.7 $y_rail_b 41.0 $y_rail_c
draw metal1 [expr {$vin_x1 - 0.04}] $y_rail_e [expr {$vin_x1 + 0.26}] $y_rail_i

# NO: Mk, Msub and Mcn's sources
vbar metal2 [lindex $mcn_xs 0] 0.13 $no_a $no_c
bus metal2 [lindex $mcn_xs 0] 12.94 $no_b 0.26

# NBIAS: Row B's strap, Mcn's and Mcp's
stack $x_nbias [middle $nbias_b] 2
vbar metal2 $x_nbias 0.13 [middle $nbias_b] [middle $nbias_c]

# PO: Mcp's sources over its NBIAS pads, up to the Mo drains
set y_po [expr {[lindex $nbias_p 1] + 0.31}]
foreach k {0 2 4} {
    set x [lindex $mcp_xs $k]
    draw metal1 [expr {$x - 0.115}] $y_mcp [expr {$x + 0.115}] [expr {$y_po + 0.115}]
}
hbar metal1 $y_po 0.115 [expr {[lindex $mcp_xs 0] - 0.115}] [expr {[lindex $mcp_xs end] + 0.115}]
via1 $x_mcn $y_po
vbar metal2 $x_mcn 0.13 $y_po $po_e

# SP: the Mo strap on to Rb's first segment
set x_sp [lindex $rb 0]
set x_bb [lindex $rb 1]
set y_rb_end 17.3
strap [lindex $mo_xs end] [expr {$x_sp + 0.1}] $sp_e

# Rb's segments joined at the top
draw metal1 [expr {[lindex $rb 0] - 0.13}] [expr {$rb_top - 0.4}] [expr {[lindex $rb 1] + 0.13}] $rb_top

# B: Mbs and Mpr drains, Rb's second segment
set x_btrack 26.0
track $x_btrack $b_b $b_e
via2 $x_btrack $b_b
via2 $x_btrack $b_e
bus metal2 [lindex $mo_xs 10] $x_bb $b_e 0.3
draw metal1 [expr {$x_bb - 0.13}] [expr {$y_rb_end - 0.2}] [expr {$x_bb + 0.13}] [expr {$y_rb_end + 1.3}]
via1 $x_bb [expr {$y_rb_end + 1.1}]
vbar metal2 $x_bb 0.15 [expr {$y_rb_end + 1.1}] $b_e

# FD: Mk strap on to Rf's right end, and a stack for Cf at the right end
set fd_left 11.0
strap $fd_left $mk_first $fd
draw locali [expr {$fd_left - 0.085}] [lindex $fd 0] [expr {$fd_left + 0.085}] [expr {$y_a + 0.175}]
set x_fd [expr {$mk_last + 0.5}]
stack $x_fd [middle $fd] 4

# BF: Rf's left end, Mbf, the Mbfs drains
set x_bf 5.0
draw metal1 [expr {$x_bf - 0.15}] [expr {$y_a - 0.125}] [expr {$x_bf + 0.15}] [expr {$bf_a + 0.16}]
via1 $x_bf $bf_a
bus metal2 $x_bf [lindex $a_xs 13] $bf_a 0.26
bus metal2 $x_bf [lindex $h_xs 3] $bf_h 0.3
track $x_bf $bf_a $bf_h
via2 $x_bf $bf_a
via2 $x_bf $bf_h

# Rn in series, both ends on the left: SN at the bottom, BN at the top
set rn_left [expr {21.0 - 7.5 - 2.08}]
set rn_right [expr {21.0 + 7.5 + 2.08}]
foreach {k1 k2 x} [list 0 1 [expr {$rn_right - 0.6}] 1 2 [expr {$rn_left + 0.6}] 2 3 [expr {$rn_right - 0.6}]] {
    draw metal1 [expr {$x - 0.25}] [expr {[lindex $rn $k1] - 0.125}] [expr {$x + 0.25}] [expr {[lindex $rn $k2] + 0.125}]
}
set x_sn [expr {$rn_left + 0.12}]
strap [lindex $on_xs end] [expr {$x_sn + 0.085}] $sn_c
draw locali [expr {$x_sn - 0.085}] [lindex $sn_c 0] [expr {$x_sn + 0.085}] [expr {[lindex $rn 0] - 0.1}]
set x_bn [expr {$rn_left + 1.5}]
draw metal1 [expr {$x_bn - 0.13}] [lindex $rn 3] [expr {$x_bn + 0.13}] [expr {[lindex $rn 3] + 0.3}]
via1 $x_bn [expr {[lindex $rn 3] + 0.14}]
vbar metal2 $x_bn 0.13 $bn_c [expr {[lindex $rn 3] + 0.14}]
set x_bntrack [expr {$x_bn + 0.2}]
bus metal2 [lindex $on_xs 3] [expr {$x_bntrack + 0.2}] $bn_c 0.3
track $x_bntrack $bn_c $bn_g
via2 $x_bntrack $bn_c
via2 $x_bntrack $bn_g
bus metal2 $x_bntrack [lindex $g_xs 4] $bn_g 0.3

# SN up to metal3 beside Rn, for C2 below the block
set y_snv [expr {[lindex $sn_c 1] + 0.35}]
stack $x_sn $y_snv 3
draw locali [expr {$x_sn - 0.085}] [expr {$y_snv - 0.1}] [expr {$x_sn + 0.085}] [expr {$y_snv + 0.1}]

# VC: the clamp strap, Mcr's drains, Mcs's drains
set x_vc 0.2
strap $x_vc [lindex $mc_xs 0] $vc_d
stack $x_vc [middle $vc_d] 2
vbar metal2 $x_vc 0.13 $top_b [middle $vc_d]
bus metal2 $x_vc [lindex [list $vc_b] 0] $top_b 0.26

# VR: the replica's rail up to Mrf, Mrf gate to drain
set y_vr [expr {$y_rail_d + 1.25}]
via1 $x_mcr $y_rail_d
vbar metal2 $x_mcr 0.13 $y_rail_d $y_vr
hbar metal2 $y_vr 0.13 [lindex $mrf_xs 1] $x_mcr
vbar metal2 [lindex $mrf_xs 1] 0.13 $y_vr $y_e
set pad [contact $y_e 3 -1 p]
set x [lindex $mrf_xs 1]
strap $x_mrf [expr {$x + 0.085}] $pad
draw metal1 [expr {$x - 0.115}] [middle $pad] [expr {$x + 0.115}] [expr {$y_e - 1.5}]
mcon $x [middle $pad]

# Mp row: straps joined at the right end, Mp3 gate to drain, N3 out
set top [contact $y_f 1 1 p]
set bottom [contact $y_f 1 -1 p]
set x_n3 [expr {[lindex $mp_xs end] + 0.465}]
strap [expr {[lindex $mp_xs 0] - 0.3}] [expr {$x_n3 + 0.085}] $top
strap [expr {[lindex $mp_xs 0] - 0.3}] [expr {$x_n3 + 0.085}] $bottom
draw locali [expr {$x_n3 - 0.085}] [lindex $bottom 0] [expr {$x_n3 + 0.085}] [lindex $top 1]
set x [lindex $mp_xs 18]
draw metal1 [expr {$x - 0.115}] [expr {[lindex $bottom 0] - 0.1}] [expr {$x + 0.115}] $y_f
mcon $x [middle $bottom]
stack $x_n3 [middle $bottom] 3

# N3: Mon's drains, the Mp row, Mpsub's drains, Mkr's drain
bus metal2 [lindex $on_xs 1] [expr {$x_n3 + 0.2}] $n3_c 0.3
track $x_n3 $n3_c $n3_g
via2 $x_n3 $n3_c
via2 $x_n3 $n3_g

# RS: Mrm's drain straight down to the release strap
draw metal1 [expr {$x_rs - 0.115}] $y_rel [expr {$x_rs + 0.115}] [middle $rs_r]
stack $x_rs [middle $rs_r] 3
track $x_rs [middle $rs_r] $y_mrm
via1 $x_rs $y_mrm
via2 $x_rs $y_mrm

# NBIAS: the pin's stack on row B's strap, down to Mrb
set x_nb [expr {[lindex [list $vc_b] 0] - 0.8}]
set nbias_r [contact $y_rel 1 -1 n]
strap [expr {$x_mrb - 0.9}] [expr {$x_mrb + 0.9}] $nbias_r
stack $x_mrb [middle $nbias_r] 2
path metal2 0.13 $x_mrb [middle $nbias_r] $x_mrb [middle $nbias_b] $x_nb [middle $nbias_b]

# GATE: both clamp rails up to the Mp5 drains
set x_gate1 11.0
set x_gate2 20.4
foreach x [list $x_gate1 $x_gate2] {
    via1 $x $y_rail_d
    via2 $x $y_rail_d
    track $x $y_rail_d $gate_f
    via2 $x $gate_f
}
bus metal2 [lindex $mp_xs 1] [expr {$x_gate2 + 0.2}] $gate_f 0.35

# OUT: Mp4's drains and Mn3, over the rows to the right
set y_out [expr {$y_rail_f - 0.1}]
set x_out_f [expr {[lindex $mp_xs end] + 1.2}]
set x_out_c 41.1
bus metal2 [lindex $mp_xs 5] [expr {$x_out_f + 0.2}] $out_f 0.35
track $x_out_f $y_out $out_f
via2 $x_out_f $out_f
via2 $x_out_f $y_out
hbar metal2 $y_out 0.13 $x_out_f $x_out_c
via2 $x_out_c $y_out
track $x_out_c [expr {$y_mn3 - 0.2}] $y_out
via2 [lindex $mn3_xs 0] $y_mn3
hbar metal3 $y_mn3 0.2 $x_out_c [lindex $mn3_xs 0]

# Hold-off switches right of the Mp row: Mkr (gate HF) by the HF track,
# Mhr (drain HR) by the HR track
set x_mkr 29.3
set x_mhr 37.5
set xs [row sky130_fd_pr__pfet_01v8 1 0.18 {1 1} [list $x_mkr $x_mhr] $y_f {{topc 0} {topc 0}}]
columns $xs {S - S -} $y_f $y_rail_g {}
set hold_xs $xs
set pad [contact $y_f 1 -1 p]

# HR: Mhd, Mkf's gate, Mhr
vbar metal2 $hr_b 0.13 $top_b $y_hr
hbar metal2 $y_hr 0.13 $x_hr $hr_b
via2 $x_hr $y_hr
track $x_hr $y_hr $y_f
via2 $x_hr $y_f
via1 [lindex $hold_xs 3] $y_f
hbar metal2 $y_f 0.13 [lindex $hold_xs 3] $x_hr

# N3 on to Mkr's drain and Mhr's gate
set x_n3g [expr {$x_mhr - 0.8}]
bus metal2 [lindex $g_xs 8] [expr {$x_n3g + 0.15}] $n3_g 0.3
via1 [lindex $hold_xs 1] $y_f
vbar metal2 [lindex $hold_xs 1] 0.13 $y_f $n3_g
strap $x_n3g $x_mhr $pad
stack $x_n3g [middle $pad] 2
vbar metal2 $x_n3g 0.13 [middle $pad] $n3_g

# HF: the Mhf drain, Mhu's drain, Mkr's gate
set x_hf 30.0
hbar metal2 $hf_c 0.13 $x_hf [lindex $sink_xs 0]
via2 $x_hf $hf_c
track $x_hf 5.2 $hf_h
via2 $x_hf $hf_h
bus metal2 [lindex $h_xs 6] $x_hf $hf_h 0.3
strap $x_mkr [expr {$x_hf + 0.085}] $pad
stack $x_hf [middle $pad] 3

# PBIAS: both straps, joined at their right ends
set x_pb1 [expr {[lindex $g_xs end] + 0.485}]
set x_pb2 [expr {[lindex $h_xs end] + 0.475}]
strap [lindex $g_xs end] [expr {$x_pb1 + 0.085}] $pbias_g
strap [lindex $h_xs end] [expr {$x_pb2 + 0.085}] $pbias_h
stack $x_pb1 [middle $pbias_g] 3
stack $x_pb2 [middle $pbias_h] 2
hbar metal2 [middle $pbias_h] 0.13 $x_pb2 $x_pb1
via2 $x_pb1 [middle $pbias_h]
track $x_pb1 [middle $pbias_g] [middle $pbias_h]

# Capacitors. Right of the block: Cb (two units, bottom plates on VIN)
# with Chf, Chr and Chs under them, Chs as two 10 x 5 halves to fit below
# Cb. Below it, C1, Cf and C2 on one VOUT plate, the third Cb unit, and a
# row of Cbf and Cbn on VSS.
set x_cap 45.6
set y_row1 -32.1
set y_row2 -63.7
mim 25.0 27.0 $x_cap 6.6 0
mim 25.0 27.0 [expr {$x_cap + 28.06}] 6.6 1
mim 5 5 46.0 0.0 0
mim 5 5 54.06 0.0 0
mim 10 5 62.12 0.0 1
mim 10 5 75.18 0.0 0
mim 12.04 30 0.0 $y_row1 1
mim 17.07 30 15.1 $y_row1 1
mim 17.07 30 35.23 $y_row1 0
mim 17.63 30 55.36 $y_row1 0
mim 22.5 30 76.05 $y_row1 0
mim 17.07 30 0.0 $y_row2 1
mim 17.07 30 20.13 $y_row2 0
mim 17.07 30 40.26 $y_row2 1
mim 17.07 30 60.39 $y_row2 0

# Bottom plates: units of one net joined across their gaps on metal3
proc bridge {x1 x2 y1 y2} {
    draw metal3 $x1 $y1 $x2 $y2
}
foreach x {13.9 34.03 54.16} {
    bridge $x [expr {$x + 1.2}] [expr {$y_row1 + 2.0}] [expr {$y_row1 + 28.0}]
}
foreach x {18.93 39.06 59.19} {
    bridge $x [expr {$x + 1.2}] [expr {$y_row2 + 2.0}] [expr {$y_row2 + 28.0}]
}
bridge [expr {$x_cap + 26.86}] [expr {$x_cap + 28.06}] 8.0 32.0
bridge 96.0 96.6 [expr {$y_row1 + 29.0}] 8.0

# Top plates facing each other across a gap, joined on metal4
foreach {x y} [list 34.03 $y_row1 18.93 $y_row2 59.19 $y_row2] {
    draw metal4 [expr {$x - 0.5}] [expr {$y + 2.0}] [expr {$x + 1.7}] [expr {$y + 28.0}]
}

# SP down to C1, from the strap between two Mo columns
set x_spv [expr {([lindex $mo_xs 3] + [lindex $mo_xs 4]) / 2.0}]
stack $x_spv [middle $sp_e] 4
path metal4 0.2 $x_spv [middle $sp_e] $x_spv -1.0 17.5 -1.0 17.5 [expr {$y_row1 + 29.0}]

# FD to Cf
path metal4 0.2 $x_fd [middle $fd] 41.0 [middle $fd] 41.0 -1.1 57.0 -1.1 57.0 [expr {$y_row1 + 29.0}]

# SN down past Rf to C2
set y_sn 1.0
track $x_sn $y_sn $y_snv
via3 $x_sn $y_sn
path metal4 0.2 $x_sn $y_sn 5.5 $y_sn 5.5 [expr {$y_row1 + 29.0}]

# VOUT: the Msink drains onto C2's plate
set x1 [expr {[lindex $release_xs 2] - 0.2}]
set x2 [expr {[lindex $release_xs 10] + 0.2}]
bus metal2 $x1 $x2 $vout_r 0.28
foreach k {2 4 6 8 10} {
    via2 [lindex $release_xs $k] $vout_r
}
draw metal3 $x1 [expr {$y_row1 + 29.0}] $x2 [expr {$vout_r + 0.2}]

# BF down the left edge to Cbf
set x_bfl -2.0
set y_gap [expr {($y_row1 + $y_row2 + 30.4) / 2.0}]
via3 $x_bf $bf_a
path metal4 0.2 $x_bf $bf_a $x_bfl $bf_a $x_bfl $y_gap 5.0 $y_gap 5.0 [expr {$y_row2 + 29.0}]

# BN from Mnr's bus down the left edge and under the rows to Cbn
set x_bnl -3.0
set y_bnb [expr {$y_row2 - 0.6}]
set x [expr {[lindex $on_xs 3] - 0.3}]
bus metal2 $x [lindex $on_xs 3] $bn_c 0.3
via2 $x $bn_c
via3 $x $bn_c
path metal4 0.2 $x $bn_c $x_bnl $bn_c $x_bnl $y_bnb 50.0 $y_bnb 50.0 [expr {$y_row2 + 1.0}]

# VSS: the Cbf and Cbn plates up the left edge to rail C, Chf, Chr and
# Chs from rail C's right end
set x_vss -1.0
rail psd -1.3 1.0 $y_rail_c
draw metal1 [expr {[lindex $mn3_xs end] + 0.4}] [expr {$y_rail_c - 0.3}] 45.8 [expr {$y_rail_c + 0.3}]
via1 $x_vss $y_rail_c
via2 $x_vss $y_rail_c
track $x_vss [expr {$y_row2 + 15.0}] $y_rail_c
bridge [expr {$x_vss - 0.2}] 0.0 [expr {$y_row2 + 14.6}] [expr {$y_row2 + 15.4}]
vbar metal1 45.5 0.15 2.2 $y_rail_c
via1 45.5 2.2
via2 45.5 2.2
bridge 45.3 46.0 1.9 2.5
bridge 52.86 54.06 1.0 4.0
bridge 60.92 62.12 1.0 4.0
bridge 73.98 75.18 1.0 4.0

# VSS: the release rail up to rail C and onto the VSS track
draw metal1 -1.3 $y_rail_r -0.7 $y_rail_c
via1 $x_vss $y_rail_r
via2 $x_vss $y_rail_r

# VIN: rail I along the top to Cb
via1 39.2 $y_rail_i
via2 39.2 $y_rail_i
hbar metal3 $y_rail_i 0.2 39.0 [expr {$x_cap + 0.5}]

# B: Rb's second segment to the Cb top plates, over the top edge
set y_bt 34.5
draw metal1 [expr {$x_bb - 0.13}] [expr {$y_rb_end - 0.3}] [expr {$x_bb + 0.13}] [expr {$y_rb_end + 0.2}]
via1 $x_bb [expr {$y_rb_end - 0.1}]
via2 $x_bb [expr {$y_rb_end - 0.1}]
via3 $x_bb [expr {$y_rb_end - 0.1}]
path metal4 0.2 $x_bb [expr {$y_rb_end - 0.1}] 44.8 [expr {$y_rb_end - 0.1}] 44.8 $y_bt 80.0 $y_bt 80.0 33.0
path metal4 0.2 50.0 $y_bt 50.0 33.0
path metal4 0.2 94.5 -2.3 94.5 -1.0 98.0 -1.0 98.0 8.0

# HF and HR to Chf and Chr
set y_hfc 5.2
set y_hrc 6.0
via3 $x_hf $y_hfc
path metal4 0.2 $x_hf $y_hfc 48.5 $y_hfc 48.5 4.5
via2 $hr_b $y_hrc
via3 $hr_b $y_hrc
path metal4 0.2 $hr_b $y_hrc 57.0 $y_hrc 57.0 4.5

# Late hold-off below rail C, right of row B: Mip, Mhs and Mkp in a well of
# their own under a VIN rail, Min under Mip on the same gate
set y_late 4.8
set y_rail_late 5.9
set x_mip 42.115
set x_mhs [after [expr {$x_mip + 0.995}] 1 0.5]
set x_mkp [after [expr {$x_mhs + 0.995}] 1 0.18]
set mip_xs [row sky130_fd_pr__pfet_01v8 1 0.5 {1} [list $x_mip] [expr {$y_late - 0.5}] {{topc 0}}]
set mhs_xs [row sky130_fd_pr__pfet_01v8 0.42 0.5 {1} [list $x_mhs] [expr {$y_late - 0.79}] {{topc 0}}]
set mkp_xs [row sky130_fd_pr__pfet_01v8 0.42 0.18 {1} [list $x_mkp] [expr {$y_late - 0.21}] {{botc 0}}]
columns [concat $mip_xs $mhs_xs] {- S S -} [expr {$y_late - 0.79}] $y_rail_late {}
rail nsd 41.4 45.2 $y_rail_late
draw nwell 41.2 [expr {$y_late - 1.5}] 45.4 [expr {$y_rail_late + 0.4}]

set y_min 2.7
set min_xs [row sky130_fd_pr__nfet_01v8 0.42 0.5 {1} [list $x_mip] $y_min {{topc 0 botc 0}}]
columns $min_xs {- S} $y_min $y_rail_a {}
rail psd [expr {$mk_last + 0.3}] 42.8 $y_rail_a

# HF: Min's gate carried up into Mip's, one strap under Mip and Mhs
set hf_late [contact [expr {$y_late - 0.5}] 1 -1 p]
draw poly [expr {$x_mip - 0.25}] [expr {$y_min + 0.25}] [expr {$x_mip + 0.25}] [lindex $hf_late 1]
strap [expr {[lindex $mip_xs 0] - 0.085}] [expr {[lindex $mhs_xs 1] + 0.085}] $hf_late
stack $x_mip [middle $hf_late] 3
track $x_mip [middle $hf_late] $y_hfc
via3 $x_mip $y_hfc

# HB: Min's and Mip's drains, Mkp's gate
set hb_late [contact [expr {$y_late - 0.21}] 0.42 1 p]
strap [expr {[lindex $mip_xs 0] - 0.085}] [expr {[lindex $mkp_xs 1] + 0.085}] $hb_late
vbar metal1 [lindex $mip_xs 0] 0.115 $y_min [middle $hb_late]
mcon [lindex $mip_xs 0] [middle $hb_late]

# VIN from Cb's bottom plate, the nearest VIN metal. The tab leaves the
# plate to the left, since metal3 must keep 1.2 um from Chf's plate.
draw metal3 44.4 6.6 $x_cap 7.2
via2 44.7 6.9
vbar metal2 44.7 0.13 6.0 6.9
via1 44.7 6.0

# Mko and Mkd right of Mcp. Their sources go up to a VSS bar under Rb's end
# and the tap sits at the right end, so that no VSS metal runs along N1.
set y_k 15.2
set y_vss_k 16.3
set mko_xs [row sky130_fd_pr__nfet_01v8 1 0.15 {1} [list 40.44] $y_k {{topc 0}}]
set x_mkd [after [expr {[lindex $mko_xs 1] + 0.6}] 1 2]
set mkd_xs [row sky130_fd_pr__nfet_01v8 1 2 {1} [list $x_mkd] $y_k {{botc 0}}]
columns [concat $mko_xs $mkd_xs] {- S S -} $y_k $y_vss_k {}
hbar metal1 $y_vss_k 0.115 [expr {[lindex $mko_xs 1] - 0.115}] 44.65
rail psd 43.9 44.8 14.0
vbar metal1 44.5 0.15 $y_rail_c $y_vss_k

# NBIAS: Mcp's strap on along the top of Mko to Mkd
set nbias_k [contact $y_k 1 1 n]
strap [expr {$x_nbias - 0.085}] [expr {[lindex $mkd_xs 1] + 0.085}] $nbias_k
draw locali [expr {$x_nbias - 0.085}] [lindex $nbias_p 0] [expr {$x_nbias + 0.085}] [lindex $nbias_k 1]

# PO: Mko's drain from the end of Mcp's source bar
path metal1 0.115 [lindex $mcp_xs end] $y_po [lindex $mcp_xs end] 16.55 \
    [lindex $mko_xs 0] 16.55 [lindex $mko_xs 0] $y_k

# KS: Mkp's drain up to Mkd's drain and Mko's gate
set x_ks [lindex $mkd_xs 1]
set y_ks [expr {$y_late - 0.21}]
set ks_pad [contact $y_k 1 -1 n]
via1 [lindex $mkp_xs 1] $y_ks
hbar metal2 $y_ks 0.13 $x_ks [lindex $mkp_xs 1]
via2 $x_ks $y_ks
track $x_ks $y_ks [middle $ks_pad]
stack $x_ks [middle $ks_pad] 3
strap [expr {[lindex $mko_xs 0] - 0.085}] [expr {$x_ks + 0.085}] $ks_pad
draw metal1 [expr {$x_ks - 0.115}] [middle $ks_pad] [expr {$x_ks + 0.115}] $y_k

# HS: Mhs's drain and Mkp's source, under Chf and Chr to the Chs top plates.
# The run under the units is 0.3 um wide to keep 0.3 um from FD's wire
# below and from the units' bottom-plate strips above.
set x_hs [lindex $mhs_xs 1]
draw metal1 [expr {$x_hs - 0.115}] [expr {$y_late - 0.8}] \
    [expr {[lindex $mkp_xs 0] + 0.115}] [expr {$y_late - 0.2}]
vbar metal1 $x_hs 0.115 0.0 [expr {$y_late - 1.0}]
via1 $x_hs 0.0
via2 $x_hs 0.0
via3 $x_hs 0.0
path metal4 0.2 $x_hs 0.0 $x_hs -0.37
path metal4 0.15 $x_hs -0.42 74.58 -0.42 74.58 1.5
draw metal4 73.48 1.0 75.68 4.4

# Ports
stack $x_nb [middle $nbias_b] 2
pin VIN metal1 [expr {$vin_x1 - 0.04}] 30.0 [expr {$vin_x1 + 0.26}] 31.0
pin VSS metal1 -1.3 [expr {$y_rail_c - 0.3}] -0.3 [expr {$y_rail_c + 0.3}]
pin VOUT metal3 0.0 -20.0 0.5 -19.0
pin GATE metal1 1.0 [expr {$y_rail_d - 0.3}] 2.0 [expr {$y_rail_d + 0.3}]
pin OUT metal2 [lindex $mp_xs 5] [expr {$out_f - 0.175}] [expr {[lindex $mp_xs 5] + 0.5}] [expr {$out_f + 0.175}]
pin NBIAS metal2 [expr {$x_nb - 0.16}] [expr {[middle $nbias_b] - 0.13}] [expr {$x_nb + 0.16}] [expr {[middle $nbias_b] + 0.13}]
pin PBIAS metal3 [expr {$x_pb1 - 0.2}] 28.0 [expr {$x_pb1 + 0.2}] 29.0

gds write build/layout/euryldo_fda.gds
quit -noprompt
