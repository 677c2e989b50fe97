# PAINT
# Coordinates are in um, x across the strip and y along the column from the pixel edge.
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# {layer x1 y1 x2 y2 ...} shifted by (dx, dy)
proc shapes {dx dy list} {
    foreach {layer x1 y1 x2 y2} $list {
        rect $layer [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]
    }
}

proc vwire {layer x y1 y2 {w 0.34}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1, $y2)}] [expr {$x + $w/2}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {w 0.34}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w/2}] [expr {max($x1, $x2)}] [expr {$y + $w/2}]
}

# Tap strip with licon and mcon along its length
proc tap {diff contact x1 y1 x2 y2} {
    set along_x [expr {$x2 - $x1 > $y2 - $y1}]
    foreach {layer across along} [list $diff 0 0 li 0.1 0.12 $contact 0.165 0.2 mcon 0.165 0.2 m1 0.105 0.14] {
        set dx [expr {$along_x ? $along : $across}]
        set dy [expr {$along_x ? $across : $along}]
        rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    }
}

# Two inverters from (x, y), the second driven by the first, with their rails at y and y + 4.5.
# Each output leaves through a via1 at (x + gate + 0.675, y + 3.35); the input is at (x + 0.05, y + 2.15).
proc inverters {x y names} {
    foreach {gate nmos pmos} [list 1.2 {*}[lrange $names 0 1] 2.8 {*}[lrange $names 2 3]] {
        place sky130_fd_pr__nfet_01v8 $nmos [expr {$x + $gate - 0.365}] [expr {$y + 1.07}] \
            w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
        place sky130_fd_pr__pfet_01v8 $pmos [expr {$x + $gate - 0.545}] [expr {$y + 2.36}] \
            w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
        shapes [expr {$x + $gate}] $y {
            m1 -0.145 1.78 0.145 2.655
            m1 -0.335 0.25 -0.105 1.2
            m1 -0.335 3.7 -0.105 4.75
            m1 0.105 0.7 0.335 1.2
            m1 0.105 0.7 0.8 0.92
            m1 0.105 3.7 0.335 4.22
            m1 0.105 4.0 0.8 4.22
            m1 0.55 0.7 0.8 4.22
            m1 0.105 3.1 0.8 4.22
            m1 0.425 3.1 0.925 3.6
        }
        via via1 [expr {$x + $gate + 0.675}] [expr {$y + 3.35}] 0.5
    }
    shapes $x $y {
        m1 -0.2 2.0 1.2 2.3
        m1 1.75 2.0 2.8 2.3
        nwell -0.45 2.36 4.75 5.2
        nsubdiff -0.2 4.545 4.52 4.955
        li -0.16 4.585 4.48 4.915
        nsubdiffcont 0.1 4.665 4.2 4.835
        mcon 0.2 4.665 4.4 4.835
    }
    via via1 [expr {$x + 0.05}] [expr {$y + 2.15}] 0.5
}

proc probe {name layer x1 y1 x2 y2} {
    rect {} $x1 $y1 $x2 $y2
    label $name c $layer
}

load core -silent
set width 20.0

# FLOORPLAN
# Vertical metal2 lanes. vss, vdd, az and vout reach the top edge where the reference takes them.
array set lane {
    az_edge  0.9
    vaz_j    1.3
    col      2.3
    ramp     2.95
    vss      3.0
    vdd      5.0
    tail     5.7
    vaz      6.515
    az       7.0
    vcn      7.3
    iref     8.1
    shield   8.5
    drain    9.915
    vout     10.0
    col_pin  10.0
    ref_mid  11.71
    mid      14.29
    iref_pin 16.0
    vss_r    18.7
}

# CAPACITOR STACK
# Units are 15 um across with the bottom-plate contact strip on the left. A plate runs from 1.57 to
# 18.43, so col keeps 1.5 um from both edges. Groups are vaz, g2 (C_pix and C_ramp in ABBA order), g1
# and the band load, bottom to top, with wider gaps where a top plate drops to metal2.
set plate_x 1.57
set capm_x2 18.23
set top_x2 18.035
set spacing 1.6                ;# capm to capm within a group
set groups {
    vaz  16 {XCZ1 XCZ2 XCZ3 XCZ4} 3.6
    g2   16 {XCP1 XCR1 XCR2 XCP2 XCP3 XCR3 XCR4 XCP4 XCP5 XCR5 XCR6 XCP6} 6.0
    g1   16 {XCH1 XCH2 XCH3 XCH4 XCH5 XCH6 XCH7 XCH8 XCH9 XCH10 XCH11 XCH12} 3.6
    band 19.3 {XCL} 0
}
set y 1.2
foreach {group length names gap} $groups {
    set first($group) $y
    set members($group) $names
    foreach name $names {
        set unit_y($name) $y
        place sky130_fd_pr__cap_mim_m3_1 $name $plate_x [expr {$y - 0.2}] w 15 l $length
        select cell $name
        sideways
        select clear
        set last($group) [expr {$y + $length}]
        set y [expr {$y + $length + $spacing}]
    }
    set y [expr {$last($group) + $gap}]
}
set height [expr {$last(band) + 3.0}]

# SHIELDS
# vss rails on metal3 and metal4 along both edges, and metal3 sheets under the groups whose bottom
# plate is vss. Metal3 of another net keeps 1.34 um from a MIM (capm.11) and 0.4 um from a plate.
rect m3 0 0 [expr {$plate_x - 0.4}] $height
rect m3 [expr {$capm_x2 + 1.37}] 0 $width $height
rect m4 0 0 1.25 $height
rect m4 [expr {$top_x2 + 0.4}] 0 $width $height
rect m3 0 0 $width [expr {$last(vaz) + 0.2}]
rect m3 0 [expr {$first(g1) - 0.2}] $width [expr {$last(g1) + 0.2}]
for {set y 2.0} {$y < $height} {set y [expr {$y + 10.0}]} {via via3 0.9 $y 0.4}
foreach group {vaz g1} {
    for {set y [expr {$first($group) + 4.0}]} {$y < $last($group)} {set y [expr {$y + 20.0}]} {
        via via3 19.0 $y 0.4
    }
}

# A vss bar on metal4 across the junction keeps the g2 and g1 trunks apart.
rect m4 0 [expr {$last(g2) + 2.6}] $width [expr {$last(g2) + 3.4}]

# TOP PLATES
# Each group's plates share a metal4 trunk that drops to metal2 in the gap at its end.
set drop(vaz) [expr {$last(vaz) + 1.8}]
vwire m4 $lane(vaz) [expr {$first(vaz) + 0.2}] $drop(vaz) 1.0
stack $lane(vaz) $drop(vaz) {via2 via3} 0.6

set drop(vout) [expr {$last(g1) + 1.8}]
vwire m4 $lane(vout) $drop(vout) [expr {$first(band) + 0.2}] 1.0
stack $lane(vout) $drop(vout) {via2 via3} 0.6

# G2 TRUNK
# From the first C_pix unit over every g2 plate into the junction, where it drops onto the bar of the
# XM2 gates. The auto-zero switch takes g2 from the same bar.
set g2_x 12.05
set drop(g2) [expr {$last(g2) + 1.7}]
vwire m4 $g2_x [expr {$first(g2) + 0.2}] $drop(g2) 1.0
stack $g2_x $drop(g2) {via2 via3} 0.6

# G1 TRUNK
set g1_x 11.0
set drop(g1) [expr {$first(g1) - 1.7}]
vwire m4 $g1_x $drop(g1) [expr {$last(g1) - 0.2}] 1.0
stack $g1_x $drop(g1) {via2 via3} 0.6

# BOTTOM PLATES
# col and ramp on metal2 under the contact strips, each unit dropping to its own lane.
foreach name {XCP1 XCP2 XCP3 XCP4 XCP5 XCP6} {
    via via2 $lane(col) [expr {$unit_y($name) + 8}] 0.4
}
foreach name {XCR1 XCR2 XCR3 XCR4 XCR5 XCR6} {
    via via2 $lane(ramp) [expr {$unit_y($name) + 8}] 0.4
}
set ramp_top [expr {$unit_y(XCR6) + 8.2}]
vwire m2 $lane(ramp) [expr {$unit_y(XCR1) + 7.8}] $ramp_top 0.4

# BIAS AND SINK
# Every w=2 l=8 unit stands in one column on the right, drains to the left and sources to a tap on
# the right edge. The PMOS mirror stands beside it on the same pitch, so that the copy XMC0 meets the
# diode XMP0 across the lanes on one metal1 wire.
set diode_w 0.5                ;# XMQ width, a quarter of the unit
set unit_x 9.77
set pitch 3.38
set plan [concat {DUM XMR1 XMB1 XMC0 XMB2} [lrepeat 20 T] DUM]
foreach r [lsearch -all $plan *] {set row($r) [expr {12.0 + $r * $pitch}]}

# UNIT ARRAY
set tails 0
set dummies 0
foreach kind $plan r [lsearch -all $plan *] {
    set y $row($r)
    set middle [expr {$y + 1.44}]
    switch $kind {
        T {set name XMT[incr tails]}
        DUM {set name XDUM_[incr dummies]}
        default {set name $kind}
    }
    place sky130_fd_pr__nfet_01v8 $name $unit_x $y w 2 l 8 nf 1 guard 0
    rect m1 [expr {$unit_x + 8.32}] [expr {$y + 0.94}] 19.0 [expr {$y + 1.94}]
    switch $kind {
        T {via via1 $lane(drain) $middle {0.32 0.26}}
        DUM {
            set tie [expr {$r == 0 ? $y + 0.05 : $y + 2.44}]
            rect m1 [expr {$unit_x + 0.03}] $tie [expr {$unit_x + 8.55}] [expr {$tie + 0.39}]
        }
        XMR1 {
            hwire m1 $middle [expr {$unit_x + 0.03}] [expr {$lane(ref_mid) + 0.16}]
            via via1 $lane(ref_mid) $middle {0.32 0.26}
            via via1 $lane(iref_pin) [expr {$y + 0.165}] {0.26 0.32}
        }
        XMB1 - XMB2 {
            hwire m1 $middle [expr {$unit_x + 0.03}] [expr {$lane(mid) + 0.16}]
            via via1 $lane(mid) $middle {0.32 0.26}
        }
        XMC0 {hwire m1 $middle 6.4 [expr {$unit_x + 0.26}]}
    }
    if {$r >= 2 && $r <= 23} {
        rect m1 [expr {$unit_x + 0.31}] [expr {$y + 2.60}] [expr {$unit_x + 8.27}] [expr {$y + $pitch + 0.28}]
    }
}
tap psubdiff psc 18.65 0.3 19.15 [expr {$row(25) + 2.58}]
foreach r {2 8 14} {stack 19.0 [expr {$row($r) + 3.16}] {via1 via2} {0.32 0.4}}

# PMOS MIRROR
set pmos_x 1.9
foreach kind {DUM XMP2 XMP3 XMP0 XMP1 XMP4 XMP5 DUM} r {0 1 2 3 4 5 6 7} {
    set y $row($r)
    set middle [expr {$y + 1.5}]
    set name [expr {$kind eq "DUM" ? "XDUM_[incr dummies]" : $kind}]
    place sky130_fd_pr__pfet_01v8 $name $pmos_x $y w 2 l 4 nf 1 guard 0
    rect m1 1.2 [expr {$y + 1.0}] [expr {$pmos_x + 0.44}] [expr {$y + 2.0}]
    switch $kind {
        DUM {
            set tie [expr {$r == 0 ? $y + 0.065 : $y + 2.5}]
            rect m1 [expr {$pmos_x + 0.21}] $tie [expr {$pmos_x + 4.73}] [expr {$tie + 0.435}]
            rect m1 1.2 [expr {$y + 1.0}] [expr {$lane(vdd) + 0.16}] [expr {$y + 2.0}]
            via via1 $lane(vdd) $middle {0.32 0.26}
        }
        XMP0 {rect m1 [expr {$pmos_x + 4.5}] [expr {$y + 2.4}] [expr {$pmos_x + 4.73}] [expr {$y + 2.8}]}
        XMP1 {
            hwire m1 $middle [expr {$pmos_x + 4.5}] [expr {$lane(vcn) + 0.16}]
            via via1 $lane(vcn) $middle {0.32 0.26}
        }
        default {via via1 $lane(vaz) $middle {0.32 0.26}}
    }
    if {$r >= 1 && $r <= 5} {
        set right [expr {$r == 3 ? $pmos_x + 4.73 : $pmos_x + 4.45}]
        rect m1 [expr {$pmos_x + 0.49}] [expr {$y + 2.705}] $right [expr {$row([expr {$r + 1}]) + 0.295}]
    }
}
rect nwell 0.75 [expr {$row(0) - 0.4}] 7.05 [expr {$row(7) + 3.4}]
tap nsubdiff nsc 0.95 $row(0) 1.45 [expr {$row(7) + 3.0}]

# CASCODES
# XMS1 and XMS2 are drawn as one two-finger device around the col drain, with XMQ and XMR2 above.
# All their gates meet on one metal1 bridge, which also takes XMQ's drain.
set cascode_y 1.2
set upper_y 4.58
place sky130_fd_pr__nfet_01v8 XMS [expr {$lane(col_pin) - 4.435}] $cascode_y w 2 l 4 nf 2 guard 0
place sky130_fd_pr__nfet_01v8 XMQ 2.6 $upper_y w $diode_w l 8 nf 1 guard 0
place sky130_fd_pr__nfet_01v8 XMR2 11.565 $upper_y w 2 l 4 nf 1 guard 0
rect m1 5.875 3.80 14.125 4.86
rect m1 10.92 4.6 11.15 5.3
rect m1 1.6 5.1 2.86 5.45
rect m1 1.6 0.6 1.9 5.45
set source_y [expr {$cascode_y + 1.94}]
foreach x {5.71 14.29} {via via1 $x $source_y {0.26 0.32}}
hwire m2 $source_y 5.55 14.45
vwire m2 $lane(mid) $source_y [expr {$row(4) + 1.44}]
via via1 $lane(vcn) 4.33 {0.32 0.26}
vwire m2 $lane(vcn) 4.33 [expr {$row(4) + 1.5}]
via via1 $lane(ref_mid) [expr {$upper_y + 1.44}] {0.26 0.32}
vwire m2 $lane(ref_mid) [expr {$upper_y + 1.44}] [expr {$row(1) + 1.44}]
tap psubdiff psc 1.0 0.3 19.15 0.8
stack 19.0 0.55 {via1 via2} {0.32 0.4}

# col from its pin into the sink and round to its lane
via via1 $lane(col_pin) [expr {$cascode_y + 0.94}] {0.26 0.32}
vwire m2 $lane(col_pin) 0 [expr {$cascode_y + 1.07}] 0.4
hwire m2 0.55 [expr {$lane(col) - 0.2}] [expr {$lane(col_pin) + 0.2}] 0.4
vwire m2 $lane(col) 0.35 [expr {$unit_y(XCP6) + 8.2}] 0.4

# iref from its pin to XMR2's drain, XMR1's gate and across to XRF
via via1 $lane(iref_pin) [expr {$upper_y + 1.44}] {0.26 0.32}
vwire m2 $lane(iref_pin) 0 [expr {$row(1) + 0.33}] 0.4
hwire m1 9.5 [expr {$lane(iref) - 0.16}] [expr {$lane(iref_pin) + 0.16}]
foreach x [list $lane(iref) $lane(iref_pin)] {via via1 $x 9.5 {0.32 0.26}}
vwire m2 $lane(iref) 9.5 42.5

# RESISTORS
# XRF's top end meets the bridge between the gates of rows 19 and 20.
place sky130_fd_pr__res_high_po_0p35 XRZ 1.625 41.0 l 42 guard 0
place sky130_fd_pr__res_high_po_0p35 XRF 3.125 41.5 l 35 guard 0
hwire m1 42.0 0.85 1.9 0.3
stack 1.0 42.0 {via1 via2} {0.32 0.4}
hwire m1 42.5 3.3 [expr {$lane(iref) + 0.16}]
via via1 $lane(iref) 42.5 {0.32 0.26}
set vbn_y [expr {$row(19) + 3.13}]
hwire m1 $vbn_y 3.3 [expr {$unit_x + 0.4}]

# AUTO-ZERO DIODE
set diode_x [expr {$lane(vaz) - 0.395}]
set diode_y 86.44
place sky130_fd_pr__nfet_01v8_lvt XMD [expr {$diode_x - 0.54}] [expr {$diode_y - 1.44}] w 2 l 0.5 nf 1 guard 0
rect m1 $diode_x [expr {$diode_y + 0.9}] [expr {$diode_x + 0.51}] [expr {$diode_y + 1.39}]
via via1 $lane(vaz) $diode_y {0.32 0.26}
hwire m1 86.2 1.8 [expr {$diode_x - 0.28}]

# PREAMPLIFIER
# The pair stands under the last g2 units with its gate contacts on top, facing the junction, and the
# PMOS load below it on the same finger pitch, so that every drain drops straight onto its load.
# Each finger is two devices of 5 um (pair) or 3.75 um (load) stacked on one gate, bridged in poly
# and metal1. Single 10 and 7.5 um fingers fall in other model bins, which cost 5 % of the gain
# and 2.7 dB of supply rejection at ss_cold on the extracted core.
set load_l 0.5
set finger_pitch 1.78
set amp_x 12.0
set stack_gap 0.4
set pair_top 283.6
set pair_bottom [expr {$pair_top - 10.0 - $stack_gap}]
set load_top [expr {$pair_bottom - 0.75}]
set load_bottom [expr {$load_top - 7.5 - $stack_gap}]
set load_half [expr {$load_l / 2 + 0.29}]
set tap_x1 [expr {$amp_x - 5.89}]
set tap_x2 [expr {$amp_x + 5.39}]
set riser [expr {$amp_x + 2.5 * $finger_pitch}]   ;# vout, over the right-hand dummy
set tail_y [expr {$pair_bottom + 1.5}]
set vout_y [expr {$pair_bottom + 6.5}]
set vdd_y [expr {$load_bottom + 3.0}]
set gate_y [expr {$pair_top + 0.275}]

# Two devices of width w on one gate from diffusion bottom y; offsets are those of the kit's generator
proc finger {device names x y w l half below above contacts} {
    set gap $::stack_gap
    lassign $contacts lower upper
    place $device [lindex $names 0] [expr {$x - $half}] [expr {$y - $below}] w $w l $l nf 1 guard 0 {*}$lower
    place $device [lindex $names 1] [expr {$x - $half}] [expr {$y + $w + $gap - $above}] w $w l $l nf 1 guard 0 {*}$upper
    rect poly [expr {$x - $l/2}] [expr {$y + $w}] [expr {$x + $l/2}] [expr {$y + $w + $gap}]
    foreach side {-1 1} {
        set strip [expr {$x + $side * ($l/2 + 0.145)}]
        rect m1 [expr {$strip - 0.115}] [expr {$y + $w - 0.1}] [expr {$strip + 0.115}] [expr {$y + $w + $gap + 0.1}]
    }
}

set names {A {XM1_1 XM1_2 XM3_1 XM3_2} B {XM2_1 XM2_2 XM4_1 XM4_2}}
foreach kind {dummy A B B A dummy} k {0 1 2 3 4 5} {
    set x [expr {$amp_x + ($k - 2.5) * $finger_pitch}]
    set fx($k) $x
    if {$kind eq "dummy"} {
        set pair_name XDUM_[incr dummies]
        set load_name XDUM_[incr dummies]
    } else {
        set pair_name [lindex [dict get $names $kind] [expr {$k > 2}]]
        set load_name [lindex [dict get $names $kind] [expr {2 + ($k > 2)}]]
    }
    finger sky130_fd_pr__nfet_01v8_lvt [list ${pair_name}a ${pair_name}b] $x $pair_bottom 5 0.5 0.54 0.13 0.13 \
        {{topc 0 botc 0} {topc 1 botc 0}}
    finger sky130_fd_pr__pfet_01v8 [list ${load_name}a ${load_name}b] $x $load_bottom 3.75 $load_l \
        [expr {$load_half + 0.18}] 0.5 0.31 {{topc 0 botc 1} {topc 0 botc 0}}
    set pair_drain [expr {$x - 0.395}]
    set load_drain [expr {$x - $load_half + 0.145}]
    via via1 [expr {$x + $load_half - 0.145}] $vdd_y {0.26 0.32}
    if {$kind eq "dummy"} {
        set outer [expr {($k == 0 ? $tap_x1 : $tap_x2) + 0.25}]
        set x1 [expr {min($outer, $x - 0.51)}]
        set x2 [expr {max($outer, $x + 0.51)}]
        rect m1 $x1 [expr {$pair_top - 0.4}] $x2 [expr {$pair_top + 0.39}]
        rect m1 $x1 [expr {$load_bottom - 0.435}] $x2 [expr {$load_bottom + 0.4}]
        continue
    }
    rect m1 [expr {min($pair_drain, $load_drain) - 0.115}] [expr {$load_top - 0.1}] \
        [expr {max($pair_drain, $load_drain) + 0.115}] [expr {$pair_bottom + 0.1}]
    via via1 [expr {$x + 0.395}] $tail_y {0.26 0.32}
    if {$kind eq "A"} {
        rect m1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] [expr {$drop(g1) + 0.13}]
        via via1 $x $drop(g1) {0.26 0.32}
        rect m1 [expr {$load_drain - 0.115}] [expr {$load_bottom - 0.435}] [expr {$load_drain + 0.115}] $load_bottom
    } else {
        via via1 $pair_drain $vout_y {0.26 0.32}
        via via1 $x $gate_y {0.32 0.26}
        vwire m2 $x $gate_y $drop(g2) 0.26
    }
}

# Buses, the load's gate bar, and the bars of the XM2 and XM1 gates under the junction
hwire m2 $tail_y $lane(tail) [expr {$fx(4) + 0.55}]
hwire m2 $vout_y [expr {$fx(2) - 0.55}] [expr {$riser + 0.2}]
hwire m2 $vdd_y [expr {$tap_x1 + 0.1}] [expr {$tap_x2 + 0.4}]
rect m1 [expr {$fx(1) - 0.3}] [expr {$load_bottom - 0.435}] [expr {$fx(4) + 0.3}] [expr {$load_bottom - 0.205}]
hwire m2 $drop(g2) [expr {min($fx(2), $g2_x) - 0.2}] [expr {max($fx(3), $g2_x) + 0.2}] 0.4
hwire m2 $drop(g1) [expr {$fx(1) - 0.2}] [expr {$fx(4) + 0.2}] 0.4

# The pair's taps rise on metal1 beside the gate jumpers as their vss shield.
foreach x [list $tap_x1 $tap_x2] {
    tap psubdiff psc $x [expr {$pair_bottom + 0.2}] [expr {$x + 0.5}] $pair_top
    tap nsubdiff nsc $x $load_bottom [expr {$x + 0.5}] [expr {$load_top - 0.2}]
    via via1 [expr {$x + 0.25}] $vdd_y {0.26 0.32}
    rect m1 [expr {$x + 0.15}] [expr {$pair_top - 0.2}] [expr {$x + 0.35}] [expr {$drop(g1) + 1.5}]
}
rect nwell [expr {$tap_x1 - 0.2}] [expr {$load_bottom - 0.7}] [expr {$tap_x2 + 0.7}] [expr {$load_top + 0.35}]
foreach {net y} [list vss [expr {$pair_bottom + 4.0}] vdd [expr {$load_bottom + 4.0}]] {
    hwire m1 $y $lane($net) [expr {$tap_x1 + 0.3}]
    via via1 $lane($net) $y {0.32 0.26}
}

# AUTO-ZERO SWITCHES
# XS1 and XD1 on g1, XD2 and XS2 on g2, mirrored about the middle. vaz comes in from the left and
# vout from the right, both on metal1.
set switch_y 288.6
foreach {name x} {XS1 9.0 XD1 10.4 XD2 12.0 XS2 13.4} {
    set w [expr {[string match XS* $name] ? 2 : 1}]
    place sky130_fd_pr__nfet_01v8_lvt $name [expr {$x - 0.365}] [expr {$switch_y - 0.13}] \
        w $w l 0.15 nf 1 guard 0 topc 1 botc 0
    set sw($name) $x
}
foreach {x1 x2} [list [expr {$sw(XS1) + 0.105}] [expr {$sw(XD1) + 0.335}] \
        [expr {$sw(XD2) - 0.335}] [expr {$sw(XS2) - 0.105}]] {
    rect m1 $x1 [expr {$switch_y - 0.6}] $x2 [expr {$switch_y - 0.25}]
}
foreach x [list [expr {$sw(XS1) + 0.22}] [expr {$sw(XD1) - 0.22}] [expr {$sw(XD1) + 0.22}] \
        [expr {$sw(XD2) - 0.22}] [expr {$sw(XD2) + 0.22}] [expr {$sw(XS2) - 0.22}]] {
    rect m1 [expr {$x - 0.115}] [expr {$switch_y - 0.6}] [expr {$x + 0.115}] [expr {$switch_y + 0.2}]
}
foreach {net x} {g1 10.0 g2 12.5} {
    via via1 $x $drop($net) {0.26 0.32}
    rect m1 [expr {$x - 0.13}] [expr {$drop($net) - 0.13}] [expr {$x + 0.13}] [expr {$switch_y - 0.3}]
}
set node_y [expr {$switch_y + 1.0}]
hwire m1 $node_y [expr {$lane(vaz_j) - 0.16}] [expr {$sw(XS1) - 0.105}]
via via1 $lane(vaz_j) $node_y {0.32 0.26}
hwire m1 $node_y [expr {$sw(XS2) + 0.105}] [expr {$riser + 0.16}]
via via1 $riser $node_y {0.32 0.26}

# az_on on metal2 over the dummies, az_off on metal1 between them
set on_y [expr {$switch_y + 2.6}]
foreach name {XS1 XS2} {
    via via1 $sw($name) [expr {$switch_y + 2.275}] {0.32 0.26} {0.26 0.32}
    vwire m2 $sw($name) [expr {$switch_y + 2.275}] $on_y 0.26
}
hwire m2 $on_y [expr {$sw(XS1) - 0.16}] [expr {$sw(XS2) + 0.16}]
rect m1 [expr {$sw(XD1) - 0.145}] [expr {$switch_y + 1.16}] [expr {$sw(XD2) + 0.145}] [expr {$switch_y + 1.39}]

# DRIVERS
# XI1 makes az_off from az, XI2 makes az_on from az_off. Their rails are the vss and vdd tracks.
set xi 9.325
set yi 293.0
inverters $xi $yi {XI1N XI1P XI2N XI2P}
set off_x [expr {$xi + 1.875}]
vwire m2 $off_x [expr {$switch_y + 3.4}] [expr {$yi + 3.35}] 0.5
via via1 $off_x [expr {$switch_y + 3.4}] {0.26 0.32}
rect m1 [expr {$off_x - 0.13}] [expr {$switch_y + 1.16}] [expr {$off_x + 0.13}] [expr {$switch_y + 3.53}]
vwire m2 [expr {$xi + 3.475}] $on_y [expr {$yi + 3.35}] 0.5

# BAND LIMIT
# The drivers sit under the band load with the band track below them. The switch stands between the
# vss and vdd lanes on the left, under the load's contact strip, so that load_bottom stays short.
set xb 12.0
set yb 506.0
inverters $xb $yb {XI3N XI3P XI4N XI4P}
shapes $xb $yb {
    m1 -0.5 0 6.7 0.5
    psubdiff -0.42 0.045 4.52 0.455
    li -0.38 0.085 4.48 0.415
    psubdiffcont -0.1 0.165 4.2 0.335
    mcon -0.3 0.165 4.4 0.335
    m1 -0.5 4.5 4.6 5.0
}
hwire m1 [expr {$yb + 4.75}] $lane(vdd) $xb 0.5
via via1 $lane(vdd) [expr {$yb + 4.75}] {0.32 0.4}
via via1 $lane(vss_r) [expr {$yb + 0.25}] {0.32 0.4}

set switch_x 3.9
place sky130_fd_pr__nfet_01v8 XSL [expr {$switch_x - 0.365}] [expr {$yb + 1.07}] w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
shapes $switch_x $yb {
    m1 0.105 0.3 0.335 1.5
    m1 -1.06 0.3 0.335 0.6
    m1 -0.335 1.6 -0.105 2.0
    m1 -1.8 1.7 -0.105 2.0
}
via via1 [expr {$switch_x - 0.9}] [expr {$yb + 0.45}] {0.32 0.26}
stack [expr {$switch_x - 1.7}] [expr {$yb + 1.85}] {via1 via2} {0.4 0.4}
tap psubdiff psc [expr {$switch_x - 0.6}] [expr {$yb - 0.3}] [expr {$switch_x + 0.6}] [expr {$yb + 0.2}]

# band_on goes over the drivers' vdd rail and back down to the switch's gate.
set on_x [expr {$xb + 3.475}]
vwire m2 $on_x [expr {$yb + 3.35}] [expr {$yb + 5.7}] 0.5
via via1 $on_x [expr {$yb + 5.7}] {0.32 0.26}
hwire m1 [expr {$yb + 5.7}] [expr {$switch_x - 0.13}] [expr {$on_x + 0.16}] 0.26
rect m1 [expr {$switch_x - 0.13}] [expr {$yb + 2.2}] [expr {$switch_x + 0.13}] [expr {$yb + 5.83}]

# TRACKS
# vss, vdd and az cross the strip on metal1 at the drivers, ramp under a C_ramp unit, band under the
# band drivers.
set track(vss) [list [expr {$yi - 0.5}] [expr {$yi + 0.5}]]
set track(vdd) [list [expr {$yi + 4.5}] [expr {$yi + 5.5}]]
set track(az) [list [expr {$yi + 6.0}] [expr {$yi + 6.5}]]
set track(ramp) [list [expr {$unit_y(XCR3) + 7.75}] [expr {$unit_y(XCR3) + 8.25}]]
set track(band) [list [expr {$yb - 1.2}] [expr {$yb - 0.7}]]
foreach net {vss vdd az ramp band} {
    rect m1 0 [lindex $track($net) 0] $width [lindex $track($net) 1]
}
tap psubdiff psc 6.5 [expr {$yi - 0.25}] 17.5 [expr {$yi + 0.25}]
set az_y [expr {$yi + 6.25}]
vwire m2 [expr {$xi + 0.05}] [expr {$yi + 2.15}] $az_y 0.5
foreach x [list [expr {$xi + 0.05}] $lane(az)] {via via1 $x $az_y {0.32 0.26}}
foreach {net y} [list vss $yi vdd [expr {$yi + 5.0}] vss_r $yi] {via via1 $lane($net) $y {0.32 0.4}}
via via1 $lane(ramp) [expr {$unit_y(XCR3) + 8.0}] {0.4 0.32}
vwire m2 [expr {$xb + 0.05}] [expr {$yb - 0.95}] [expr {$yb + 2.15}] 0.5
via via1 [expr {$xb + 0.05}] [expr {$yb - 0.95}] {0.32 0.26}

# LANES
# vaz and tail step left before the junction to pass the preamplifier. vout climbs beside the
# switches and steps left onto its pin's lane above the tracks.
set jog(vaz) 240.0
set jog(tail) 245.0
set jog(vout) [expr {$yi + 8.5}]
vwire m2 $lane(vdd) [expr {$row(0) + 1.3}] $height 0.4
vwire m2 $lane(vss) [expr {$ramp_top + 0.4}] $height 0.4

# az steps out to the edge under the vss rail past the band load, whose bottom plate floats in analog
# CDS, and back onto its pin's lane above the load. Under the plate its falling edge at the end of
# auto-zero reached vout through the load and left g2 0.5 mV low.
set az_top [expr {$height - 1.2}]
vwire m2 $lane(az) $az_y $drop(vout) 0.4
vwire m2 $lane(az_edge) $drop(vout) $az_top 0.3
vwire m2 1.35 [expr {$drop(vout) + 0.5}] [expr {$az_top - 0.5}] 0.2
hwire m1 [expr {$drop(vout) + 0.6}] 1.35 $lane(vss) 0.26
foreach x [list 1.35 $lane(vss)] {via via1 $x [expr {$drop(vout) + 0.6}] {0.26 0.32} {0.26 0.32}}
foreach y [list $drop(vout) $az_top] {
    hwire m1 $y [expr {$lane(az_edge) - 0.15}] [expr {$lane(az) + 0.16}] 0.3
    foreach x [list $lane(az_edge) $lane(az)] {via via1 $x $y {0.26 0.32} {0.3 0.32}}
}
vwire m2 $lane(az) $az_top $height 0.4
vwire m2 $lane(vaz) [expr {$row(1) + 1.3}] $jog(vaz)
hwire m1 $jog(vaz) [expr {$lane(vaz_j) - 0.16}] [expr {$lane(vaz) + 0.16}]
foreach x [list $lane(vaz) $lane(vaz_j)] {via via1 $x $jog(vaz) {0.32 0.26}}
vwire m2 $lane(vaz_j) $jog(vaz) $node_y
vwire m2 $lane(drain) [expr {$row(5) + 1.3}] $jog(tail) 0.4
hwire m2 $jog(tail) $lane(tail) $lane(drain) 0.4
vwire m2 $lane(tail) $jog(tail) $tail_y 0.4
vwire m2 $riser $vout_y $jog(vout) 0.4
hwire m2 $jog(vout) $lane(vout) $riser 0.4
vwire m2 $lane(vout) $jog(vout) $height 0.4

# vss shields on metal2 beside the gate bars and vout, tied to the hold group's sheet
vwire m2 $lane(vss_r) $pair_bottom [expr {$height - 1.0}] 0.4
vwire m2 $lane(shield) [expr {$jog(vout) + 0.6}] [expr {$last(g1) + 0.2}] 0.4
foreach name [lrange $members(g1) 0 end-1] {
    foreach net {vss shield vss_r} {via via2 $lane($net) [expr {$unit_y($name) + 16.8}] 0.4}
}

# PORTS
# Edge pins on metal2 and crossing tracks on metal1, where the strip's floorplan puts them.
foreach net {col iref} {
    pin $net m2 [expr {$lane(${net}_pin) - 0.2}] 0 [expr {$lane(${net}_pin) + 0.2}] 1.0
}
foreach net {vss vdd az vout} {
    pin $net m2 [expr {$lane($net) - 0.2}] [expr {$height - 1.0}] [expr {$lane($net) + 0.2}] $height
}
foreach net {vss vdd az ramp band} {
    pin $net m1 0 [lindex $track($net) 0] $width [lindex $track($net) 1]
}
pin vaz m2 [expr {$lane(vaz) - 0.17}] 100.0 [expr {$lane(vaz) + 0.17}] 101.0

# PROBED NETS
probe g2 m4 [expr {$g2_x - 0.5}] 200.0 [expr {$g2_x + 0.5}] 201.0
probe g1 m4 [expr {$g1_x - 0.5}] 400.0 [expr {$g1_x + 0.5}] 401.0
probe vbn m1 5.5 [expr {$vbn_y - 0.13}] 6.0 [expr {$vbn_y + 0.13}]
probe vcn m2 [expr {$lane(vcn) - 0.17}] 8.0 [expr {$lane(vcn) + 0.17}] 8.5
probe mid m2 [expr {$lane(mid) - 0.17}] 10.0 [expr {$lane(mid) + 0.17}] 10.5
probe tail m2 [expr {$lane(tail) - 0.2}] 260.0 [expr {$lane(tail) + 0.2}] 261.0

select top cell
puts "core bbox [lmap v [box values] {expr {$v * 0.005}}] um"
gds write core.gds
quit -noprompt
