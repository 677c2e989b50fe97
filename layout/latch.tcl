# PAINT AND DEVICE COLUMNS
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# LATCH
load latch -silent
box 0 0 0 0

set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# SIDE LANES
# Metal2 up both long edges: vss outermost as a shield, then vdd, then the gate line, the left side
# the mirror of the right.
set lane(vss) {1.2 18.8}
set lane(vdd) {1.9 18.1}
set lane(gate) {2.6 17.4}

# INPUT SECTIONS
# Eighteen segments in one row: XRN (0, 1), XRC (2 to 15) and XRP (16, 17), so that the two gate
# sections are mirror images. inn and inp enter at segments 1 and 2, copy joins 15 and 16 at the
# bottom, gate_n and gate_p leave from 0 and 17.
set seg_l 24.47
set seg_pitch 0.83
set res_x 2.77
set res_y 2.6
set res_top [expr {$res_y + $seg_l + 4.16}]
place sky130_fd_pr__res_high_po_0p35 XR $res_x $res_y l $seg_l nx 18 guard 0
proc seg {k} {
    return [expr {$::res_x + $::seg_pitch * $k + 0.175}]
}
foreach {first last} {3 16 0 17} {
    for {set k $first} {$k < $last} {incr k 2} {
        set y [expr {$first == 3 ? $res_y + 0.6 : $res_top - 0.9}]
        rect m1 [expr {[seg $k] - 0.125}] $y [expr {[seg [expr {$k + 1}]] + 0.125}] [expr {$y + 0.3}]
    }
}

# inn and inp from their pins
rect m2 9.8 0 10.2 1.2
via via1 10.0 1.0 {0.32 0.26}
rect m1 [expr {[seg 1] - 0.125}] 0.85 10.16 1.15
rect m1 [expr {[seg 1] - 0.125}] 0.85 [expr {[seg 1] + 0.125}] [expr {$res_y + 1.0}]
rect m2 12.8 0 13.2 2.2
via via1 13.0 2.0 {0.32 0.26}
rect m1 [expr {[seg 2] - 0.125}] 1.85 13.16 2.15
rect m1 [expr {[seg 2] - 0.125}] 1.85 [expr {[seg 2] + 0.125}] [expr {$res_y + 1.0}]

# gate_n and gate_p to their lanes, copy up to its hold
set gate_y [expr {$res_y + 1.65}]
foreach k {0 17} x $lane(gate) {
    rect m1 [expr {min([seg $k], $x) - 0.16}] [expr {$gate_y - 0.15}] [expr {max([seg $k], $x) + 0.16}] [expr {$gate_y + 0.15}]
    via via1 $x $gate_y {0.32 0.26}
}
set copy_x 14.6
set copy_y [expr {$res_y + 0.75}]
via via1 [expr {([seg 15] + [seg 16])/2}] $copy_y {0.32 0.26}
rect m2 [expr {$copy_x - 0.16}] [expr {$copy_y - 0.13}] [expr {([seg 15] + [seg 16])/2 + 0.16}] [expr {$copy_y + 0.13}]

# CAPACITORS
# XCN and XCP side by side, mirrored, XCC above XCP. Metal3 keeps 1.2 um from a bottom plate, so the
# plates' own taps and the top plates' stacks stand clear of the rows.
set cap_y1 [expr {$res_top + 3.0}]
set cap_y2 [expr {$cap_y1 + 8.4 + 3.0}]
place sky130_fd_pr__cap_mim_m3_1 XCN 3.0 $cap_y1 w 4.5 l 8
place sky130_fd_pr__cap_mim_m3_1 XCP 10.64 $cap_y1 w 4.5 l 8
select cell XCP
sideways
select clear
place sky130_fd_pr__cap_mim_m3_1 XCC 9.0 $cap_y2 w 4.85 l 4.85

# top plates: gate_n and gate_p from their lanes, copy from its riser
set stack_y [expr {$cap_y1 - 1.5}]
foreach x $lane(gate) plate {3.9 16.1} {
    via via2 $x $stack_y {0.38 0.28} {0.5 0.5}
    via via3 $x $stack_y {0.5 0.5} {0.6 0.6}
    rect m4 [expr {min($x, $plate) - 0.3}] [expr {$stack_y - 0.3}] [expr {max($x, $plate) + 0.3}] [expr {$cap_y1 + 1.5}]
}
set copy_stack [expr {$cap_y2 - 1.5}]
rect m2 [expr {$copy_x - 0.16}] [expr {$copy_y - 0.13}] [expr {$copy_x + 0.16}] $copy_stack
via via2 $copy_x $copy_stack {0.38 0.28} {0.5 0.5}
via via3 $copy_x $copy_stack {0.5 0.5} {0.6 0.6}
rect m4 13.5 [expr {$copy_stack - 0.3}] [expr {$copy_x + 0.3}] [expr {$cap_y2 + 1.5}]

# bottom plates: XCN to the vss lane, XCP and XCC to the vdd lane, on metal1 across the gate lanes
foreach {x y1 y2 via_y net side} [list \
        4.4 [expr {$cap_y1 - 1.0}] [expr {$cap_y1 + 0.5}] [expr {$cap_y1 - 0.8}] vss 0 \
        15.6 [expr {$cap_y1 - 1.0}] [expr {$cap_y1 + 0.5}] [expr {$cap_y1 - 0.8}] vdd 1 \
        15.5 [expr {$cap_y2 + 4.75}] [expr {$cap_y2 + 6.25}] [expr {$cap_y2 + 6.05}] vdd 1] {
    set lane_x [lindex $lane($net) $side]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    stack $x $via_y {via2 via1} {0.38 0.38}
    rect m1 [expr {min($x, $lane_x) - 0.19}] [expr {$via_y - 0.15}] [expr {max($x, $lane_x) + 0.19}] [expr {$via_y + 0.15}]
    via via1 $lane_x $via_y {0.32 0.26}
}

# KICKBACK COMPENSATION
# XMKN and XMKP mirrored under the pair, channels on clk_sa, gates out to their lanes.
set kick_y [expr {$cap_y2 + 7.25}]
set kick_mid [expr {$kick_y + 0.85}]
set kick_gate [expr {$kick_y + 1.7 + 0.275}]
foreach name {XMKN XMKP} x {5.0 15.0} gate_x $lane(gate) {
    place $lvt $name [expr {$x - 1.54}] [expr {$kick_y - 0.13}] w 1.7 l 2.5 nf 1 guard 0 topc 1 botc 0
    foreach side {-1 1} {
        via via1 [expr {$x + $side * 1.395}] $kick_mid {0.32 0.26}
    }
    via via1 $x $kick_gate {0.32 0.26}
    rect m2 [expr {min($x, $gate_x) - 0.16}] [expr {$kick_gate - 0.13}] [expr {max($x, $gate_x) + 0.16}] [expr {$kick_gate + 0.13}]
}
rect m2 [expr {5.0 - 1.555}] [expr {$kick_mid - 0.13}] [expr {15.0 + 1.555}] [expr {$kick_mid + 0.13}]

# INPUT PAIR
# XMIP (A) and XMIN (B) as two 4 um fingers each, in ABBA order with a dummy at each end, in a
# substrate ring. gate_p leaves on top to the right, gate_n below to the left.
set pair_w 4.0
set pair_l 0.5
set pair_pitch 1.78
set ring 0.34
set npad 0.275
set ring_y [expr {$kick_gate + 0.8}]
set pair_y [expr {$ring_y + $ring + 0.4 + $pair_w/2 + $npad + 0.165}]
set ring_top [expr {$pair_y + $pair_w/2 + $npad + 0.165 + 0.4 + $ring}]
set ring_x1 [expr {10.0 - 3 * $pair_pitch - 0.3 - $ring}]
set ring_x2 [expr {20.0 - $ring_x1}]
set pad [expr {$pair_w/2 + $npad}]
set count {A 0 B 0 dummy 0}
set index 0
foreach kind {dummy A B B A dummy} {
    set x [expr {10.0 + ($index - 2.5) * $pair_pitch}]
    dict incr count $kind
    set name [dict get {A XMIP B XMIN dummy XDUM} $kind]_[dict get $count $kind]
    rect {} $x $pair_y $x $pair_y
    magic::gencell sky130::$lvt $name w $pair_w l $pair_l nf 1 guard 0 topc 1 botc 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {round($x * 200) - ($x2 - $x1)/2}]i [expr {round($pair_y * 200) - ($y2 - $y1)/2}]i
    select clear
    set drain [expr {$x - $pair_l/2 - 0.145}]
    set source [expr {$x + $pair_l/2 + 0.145}]
    switch $kind {
        A {
            via via1 $drain $pair_y {0.32 0.26}
            via via1 $source [expr {$pair_y - 1.2}] {0.32 0.26}
            via via1 $x [expr {$pair_y + $pad + 0.015}] {0.32 0.26}
        }
        B {
            via via1 $drain [expr {$pair_y + 1.2}] {0.32 0.26}
            via via1 $source [expr {$pair_y - 1.2}] {0.32 0.26}
            via via1 $x [expr {$pair_y - $pad - 0.015}] {0.32 0.26}
        }
        dummy {
            set edge [expr {$pair_l/2 + 0.26}]
            set outer [expr {$index == 0 ? $ring_x1 : $ring_x2}]
            rect m1 [expr {min($outer, $x - $edge)}] [expr {$pair_y - $pad - 0.115}] \
                [expr {max($outer, $x + $edge)}] [expr {$pair_y + $pad + 0.115}]
        }
    }
    incr index
}

# PAIR WIRING
set first [expr {10.0 - 1.5 * $pair_pitch - $pair_l/2 - 0.145 - 0.25}]
set last [expr {10.0 + 1.5 * $pair_pitch + $pair_l/2 + 0.145 + 0.25}]
set gate_off [expr {$pad + 0.015}]
rect m2 $first [expr {$pair_y + $gate_off - 0.25}] [expr {[lindex $lane(gate) 1] + 0.16}] [expr {$pair_y + $gate_off + 0.25}]
rect m2 [expr {[lindex $lane(gate) 0] - 0.16}] [expr {$pair_y - $gate_off - 0.25}] $last [expr {$pair_y - $gate_off + 0.25}]
foreach offset {-1.2 0 1.2} {
    rect m2 $first [expr {$pair_y + $offset - 0.25}] $last [expr {$pair_y + $offset + 0.25}]
}

# substrate ring
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y $ring_x2 [expr {$ring_y + $ring}] \
        $ring_x1 [expr {$ring_top - $ring}] $ring_x2 $ring_top \
        $ring_x1 $ring_y [expr {$ring_x1 + $ring}] $ring_top \
        [expr {$ring_x2 - $ring}] $ring_y $ring_x2 $ring_top] {
    set along_x [expr {$x2 - $x1 > $y2 - $y1}]
    rect {psd li m1} $x1 $y1 $x2 $y2
    set across [expr {($ring - 0.17)/2}]
    set along [expr {$ring + 0.15}]
    if {$along_x} {
        rect {psc mcon} [expr {$x1 + $along}] [expr {$y1 + $across}] [expr {$x2 - $along}] [expr {$y2 - $across}]
    } else {
        rect {psc mcon} [expr {$x1 + $across}] [expr {$y1 + $along}] [expr {$x2 - $across}] [expr {$y2 - $along}]
    }
}

rect m1 $ring_x1 [expr {$ring_top - $ring}] $ring_x2 [expr {$ring_top + 0.4}]

# STRONGARM AND SR LATCH
# One block of columns over the pair, the StrongARM mirrored about the tail switch and the SR latch's
# halves outside it. Channel tracks from the bottom.
set vss1 [expr {$ring_top + 0.3}]
set nedge1 [expr {$vss1 + 1.7}]
set track1 [expr {$nedge1 + 1.0 + 0.39 + 0.27}]
# Mirrored nets share a row, and out_p and out_n have clk_sa between them and free rows outside,
# so that each output and each drain sees the same neighbours as its twin.
set tracks1 {}
foreach {net row} {tail 0 drain_p 1 drain_n 1 stack_p 2 stack_n 2 out_p 4 clk_sa 5 out_n 6 q 8 q_b 9} {
    dict set tracks1 $net [expr {$track1 + 0.42 * $row}]
}
set pedge1 [expr {$track1 + 0.42 * 9 + 0.27 + 0.435 + 1.0}]
set vdd_y [expr {$pedge1 + 0.8}]
set sa_x [expr {10.0 - 5 * 1.25}]
set riser {drain_p 8.2 clk_sa 10.6 drain_n 11.8 q_b 14.2}
columns $sa_x 1.25 $nedge1 $pedge1 [expr {$vss1 + 1.0}] $vdd_y 0 $tracks1 [list \
    [list n [list $nfet XMSA2 0.42 0.15 vss out_p stack_p] p [list $pfet XMSA3 0.42 0.15 vdd out_p q]] \
    [list n [list $nfet XMSA1 0.84 0.15 stack_p q_b q] p [list $pfet XMSA4 0.84 0.15 vdd q_b q]] \
    [list p [list $pfet XMRDP 0.42 0.15 vdd clk_sa drain_p]] \
    [list n [list $nfet XMXP 1 0.3 drain_p out_n out_p] p [list $pfet XMYP 1 0.15 vdd out_n out_p]] \
    [list p [list $pfet XMRP 0.42 0.15 out_p clk_sa vdd]] \
    [list n [list $nfet XMT 1 0.15 tail clk_sa vss]] \
    [list p [list $pfet XMRN 0.42 0.15 vdd clk_sa out_n]] \
    [list n [list $nfet XMXN 1 0.3 out_n out_p drain_n] p [list $pfet XMYN 1 0.15 out_n out_p vdd]] \
    [list p [list $pfet XMRDN 0.42 0.15 drain_n clk_sa vdd]] \
    [list n [list $nfet XMSB1 0.84 0.15 q_b q stack_n] p [list $pfet XMSB4 0.84 0.15 q_b q vdd]] \
    [list n [list $nfet XMSB2 0.42 0.15 stack_n out_n vss] p [list $pfet XMSB3 0.42 0.15 q_b out_n vdd]]] \
    [dict remove $riser clk_sa]

# risers from the pair's lines and the compensation's clk_sa
set tail_x [expr {10.0 - 0.415}]
foreach {net x y} [list tail $tail_x [expr {$pair_y - 1.2}] drain_p 8.2 $pair_y drain_n 11.8 [expr {$pair_y + 1.2}] \
        clk_sa 10.6 $kick_mid] {
    via via2 $x $y {0.38 0.28} {0.38 0.38}
    via via2 $x [dict get $tracks1 $net] {0.38 0.28} {0.38 0.38}
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [dict get $tracks1 $net]
}

# CLOCK, ENABLE AND OUTPUT
# A second block, turned over: its pfets share the vdd rail with the first block's.
set pedge2 [expr {$vdd_y + 1.8}]
set track2 [expr {$pedge2 + 2.0 + 0.435 + 0.27}]
set tracks2 {}
foreach net {q_b clk_sa nor_mid en_held_b clk_en en_b clk_b clk_d en_store dec en_held clk clk_en_b en} {
    dict set tracks2 $net [expr {$track2 + 0.42 * [dict size $tracks2]}]
}
set nedge2 [expr {$track2 + 0.42 * 13 + 0.27 + 0.39 + 1.0}]
set vss2 [expr {$nedge2 + 1.2}]
columns 2.5 1.25 $nedge2 $pedge2 [expr {$vss2 - 0.5}] [expr {$vdd_y + 1.0}] 1 $tracks2 [list \
    [list n [list $nfet XMC1N 0.42 0.15 vss clk clk_b] p [list $pfet XMC1P 0.84 0.15 vdd clk clk_b]] \
    [list n [list $nfet XMC2N 0.42 0.15 vss clk_b clk_d] p [list $pfet XMC2P 0.42 0.15 vdd clk_b clk_d]] \
    [list n [list $nfet XME1N 0.42 0.15 vss en en_b] p [list $pfet XME1P 0.84 0.15 vdd en en_b]] \
    [list n [list $nfet XMTIN 0.42 0.15 en_b clk_b en_store] p [list $pfet XMTFP 0.42 0.15 en_held_b clk_b en_store]] \
    [list n [list $nfet XMTFN 0.42 0.15 en_held_b clk_d en_store]] \
    [list p [list $pfet XMTIP 0.42 0.15 en_b clk_d en_store]] \
    [list n [list $nfet XML1N 0.42 0.15 vss en_store en_held] p [list $pfet XML1P 0.84 0.15 vdd en_store en_held]] \
    [list n [list $nfet XML2N 0.42 0.15 vss en_held en_held_b] p [list $pfet XML2P 0.84 0.15 vdd en_held en_held_b]] \
    [list n [list $nfet XMG1N 0.42 0.15 vss clk_b clk_en] p [list $pfet XMG1P 0.84 0.15 vdd clk_b nor_mid]] \
    [list n [list $nfet XMG2N 0.42 0.15 vss en_held_b clk_en] p [list $pfet XMG2P 0.84 0.15 nor_mid en_held_b clk_en]] \
    [list n [list $nfet XMB1N 0.42 0.15 vss clk_en clk_en_b] p [list $pfet XMB1P 0.84 0.15 vdd clk_en clk_en_b]] \
    [list n [list $nfet XMB2N 1 0.15 vss clk_en_b clk_sa] p [list $pfet XMB2P 2 0.15 vdd clk_en_b clk_sa]] \
    [list n [list $nfet XMON 0.84 0.15 vss q_b dec] p [list $pfet XMOP 1.68 0.15 vdd q_b dec]]] \
    {clk_sa 10.6 q_b 14.2 dec 10.0}

# clk_sa and q_b climb from the first block's channel, dec leaves on metal4 for the top edge
foreach {net x} {clk_sa 10.6 q_b 14.2} {
    set y1 [dict get $tracks1 $net]
    set y2 [dict get $tracks2 $net]
    via via2 $x $y1 {0.38 0.28} {0.38 0.38}
    via via2 $x $y2 {0.38 0.28} {0.38 0.38}
    rect m3 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
}
set top [expr {$vss2 + 2.5}]
set dec_y [dict get $tracks2 dec]
via via2 10.0 $dec_y {0.38 0.28} {0.5 0.5}
via via3 10.0 $dec_y {0.5 0.5} {0.6 0.6}
rect m4 9.7 [expr {$dec_y - 0.3}] 10.3 [expr {$top - 1.0}]
via via3 10.0 [expr {$top - 1.3}] {0.5 0.5} {0.6 0.6}
via via2 10.0 [expr {$top - 1.3}] {0.38 0.38} {0.5 0.5}
rect m2 9.8 [expr {$top - 1.5}] 10.2 $top

# clk and en cross on metal3 over their tracks
foreach {net x} {clk 2.5 en 5.0} {
    set y [dict get $tracks2 $net]
    via via2 $x $y {0.38 0.28} {0.38 0.38}
    rect m3 0 [expr {$y - 0.2}] 20 [expr {$y + 0.2}]
}

# RAILS
rail psubdiff psubdiffcont $vss1 [expr {$vss1 + 1.0}] 1.5 18.5
rail nsubdiff nsubdiffcont $vdd_y [expr {$vdd_y + 1.0}] 1.8 18.2
rail psubdiff psubdiffcont [expr {$vss2 - 0.5}] [expr {$vss2 + 0.5}] 1.5 18.5
rect nwell 1.5 [expr {$pedge1 - 1.0 - 0.7}] 18.5 [expr {$pedge2 + 2.0 + 0.7}]

# LANES
# vss and vdd climb from their bottom pins on the left; the right lanes join their rails only.
rect m2 2.8 0 3.2 1.0
rect m2 [expr {[lindex $lane(vss) 0] - 0.2}] 0.3 3.2 0.7
rect m2 4.8 0 5.2 1.6
rect m2 [expr {[lindex $lane(vdd) 0] - 0.16}] 1.2 5.2 1.6
foreach side {0 1} {
    set x [lindex $lane(vss) $side]
    rect m2 [expr {$x - 0.2}] [expr {$side ? $res_y : 0.3}] [expr {$x + 0.2}] [expr {$vss1 + 0.66}]
    via via1 $x [expr {$vss1 + 0.5}] {0.32 0.26}
    set x [lindex $lane(vdd) $side]
    rect m2 [expr {$x - 0.16}] [expr {$side ? $cap_y1 - 1.0 : 1.2}] [expr {$x + 0.16}] [expr {$vdd_y + 0.66}]
    via via1 $x [expr {$vdd_y + 0.5}] {0.32 0.26}
    set x [lindex $lane(gate) $side]
    rect m2 [expr {$x - 0.16}] [expr {$gate_y - 0.13}] [expr {$x + 0.16}] [expr {$pair_y + ($side ? 1 : -1) * $gate_off + 0.25}]
}

# UPPER VSS RAIL
# Joined to the lower one on metal4 beside the left lanes, so that it never leans on the substrate.
foreach y [list [expr {$vss1 + 0.5}] $vss2] {
    foreach cut {via1 via2 via3} {via $cut 1.2 $y 0.6}
}
rect m4 0.9 [expr {$vss1 + 0.5}] 1.5 $vss2

# PORTS
pin vss m2 2.8 0 3.2 1.0
pin vdd m2 4.8 0 5.2 1.0
pin inn m2 9.8 0 10.2 1.0
pin inp m2 12.8 0 13.2 1.0
pin dec m2 9.8 [expr {$top - 1.0}] 10.2 $top
pin vss m1 0 $vss1 20 [expr {$vss1 + 1.0}]
pin vss m1 0 [expr {$vss2 - 0.5}] 20 [expr {$vss2 + 0.5}]
pin vdd m1 0 $vdd_y 20 [expr {$vdd_y + 1.0}]
foreach net {clk en} {
    set y [dict get $tracks2 $net]
    pin $net m3 0 [expr {$y - 0.2}] 20 [expr {$y + 0.2}]
}

# PROBED NETS
pin gate_n m2 [expr {[lindex $lane(gate) 0] - 0.16}] [expr {$cap_y1 + 2.0}] [expr {[lindex $lane(gate) 0] + 0.16}] [expr {$cap_y1 + 3.0}]
pin gate_p m2 [expr {[lindex $lane(gate) 1] - 0.16}] [expr {$cap_y1 + 2.0}] [expr {[lindex $lane(gate) 1] + 0.16}] [expr {$cap_y1 + 3.0}]

select top cell
puts "latch bbox [lmap v [box values] {expr {$v * 0.005}}] um"
gds write latch.gds
quit -noprompt
