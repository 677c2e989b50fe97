# PAINT
# Coordinates are in um. A part is a cell of its own, drawn from its lower-left corner.
proc rect {layers x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    foreach layer $layers {paint $layer}
}

# {layer x1 y1 x2 y2 ...} shifted by (dx, dy)
proc shapes {dx dy list} {
    foreach {layer x1 y1 x2 y2} $list {
        rect $layer [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]
    }
}

# Contact of one cut layer at (x, y), with pads {w h} on the metal below and the metal above
proc via {cut x y below {above {}}} {
    if {$above eq ""} {set above $below}
    foreach metal [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $cut] pad [list $below $above] {
        lassign $pad w h
        if {$h eq ""} {set h $w}
        rect $metal [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    }
    set half [dict get {via1 0.13 via2 0.14 via3 0.16 via4 0.59} $cut]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y cuts pad} {
    foreach cut $cuts {via $cut $x $y $pad}
}

# Kit device with its lower-left corner at (x, y)
proc place {device name x y args} {
    rect {} $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    rect {} $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# PARTS
proc core_caps {} {
    load core_caps -silent
    box 0 0 0 0

    # MIM unit with its lower-left corner at (x, y) and its bottom-plate strip at the top or bottom
    set unit {{name x y side} {
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 22
        select cell $name
        if {$side eq "top"} {clockwise 270} else {clockwise 90}
        select clear
    }}

    # ARRAY GRID
    # Rows 0-1 hold C_hold (g1), row 2 the vaz units and the dummy, rows 3-4 C_pix and C_ramp (g2).
    # The g1 half is drawn as the mirror image of the g2 half about the middle of row 2.
    set mirror 149.3
    set axis [expr {$mirror / 2}]
    set pitch 24.5
    set height 23.86
    foreach c {0 1 2} {
        set center($c) [expr {17.25 + $pitch * $c}]
        set left($c) [expr {$center($c) - 11.2}]
    }
    set base(2) 62.72
    set base(3) 93.58
    set base(4) 119.94
    set top4 [expr {$base(4) + $height}]
    set right 93.5
    set switchx 81.5

    # UNITS
    foreach {row side names} {4 top {XCP1 XCR1 XCP2} 3 bottom {XCR2 XCP3 XCR3}} {
        foreach c {0 1 2} name $names {
            apply $unit $name $left($c) $base($row) $side
        }
    }
    foreach {row side names} {4 bottom {XCH4 XCH5 XCH6} 3 top {XCH1 XCH2 XCH3}} {
        foreach c {0 1 2} name $names {
            apply $unit $name $left($c) [expr {$mirror - $base($row) - $height}] $side
        }
    }
    foreach c {0 1 2} name {XDUM_1 XCZ1 XCZ2} {
        apply $unit $name $left($c) $base(2) bottom
    }

    # TOP PLATES
    # A plate sits 0.395 um inside the plain edges of its unit and 1.855 um inside the strip edge.
    set bottom(3) [expr {$base(3) + 1.855}]
    set bottom(4) [expr {$base(4) + 0.395}]
    set upper(3) [expr {$base(3) + 23.465}]
    set upper(4) [expr {$base(4) + 22.005}]
    set plates {}
    foreach row {3 4} {
        set middle [expr {($bottom($row) + $upper($row)) / 2}]
        foreach c {0 1} {
            lappend plates m4 [expr {$left($c) + 21.5}] [expr {$middle - 2}] \
                [expr {$left([expr {$c + 1}]) + 0.9}] [expr {$middle + 2}]
        }
    }
    foreach c {0 1 2} {
        lappend plates m4 [expr {$center($c) - 2}] [expr {$upper(3) - 0.5}] \
            [expr {$center($c) + 2}] [expr {$bottom(4) + 0.5}]
    }

    # g2 runs to the right edge and down to its switch
    lappend plates m4 [expr {$left(2) + 21.5}] 96.0 $right 99.0
    lappend plates m4 [expr {$switchx + 1.1}] [expr {$axis + 3.9}] [expr {$switchx + 1.9}] 99.0

    # BOTTOM PLATES
    # Each channel carries two metal2 buses, a (col) next to the row and b (ramp) beyond it, fed from
    # metal3 trunks at the left edge. Every unit drops a metal3 stub from its strip edge to its own bus.
    set lastx [expr {$center(2) + 1}]
    set bus(mid,a) [list [expr {$base(3) - 2.5}] [expr {$base(3) - 1.5}]]
    set bus(mid,b) [list [expr {$base(3) - 4.5}] [expr {$base(3) - 3.5}]]
    set bus(top,a) [list [expr {$top4 + 1.5}] [expr {$top4 + 2.5}]]
    set bus(top,b) [list [expr {$top4 + 3.5}] [expr {$top4 + 4.5}]]
    set trunk(a) 2.5
    set trunk(b) 0.5
    set vias {}
    foreach rail {a b} {
        foreach channel {mid top} {
            lassign $bus($channel,$rail) y1 y2
            lappend plates m2 $trunk($rail) $y1 $lastx $y2
            lappend vias [expr {$trunk($rail) + 0.5}] [expr {$y1 + 0.5}]
        }
        lappend plates m3 $trunk($rail) [lindex $bus(mid,$rail) 0] [expr {$trunk($rail) + 1}] [lindex $bus(top,$rail) 1]
    }
    foreach {edge channel pattern} [list $top4 top {a b a} $base(3) mid {b a b}] {
        foreach c {0 1 2} rail $pattern {
            lassign $bus($channel,$rail) y1 y2
            set far [expr {$channel eq "top" ? $y2 : $y1}]
            lappend plates m3 [expr {$center($c) - 1}] [expr {min($edge, $far)}] \
                [expr {$center($c) + 1}] [expr {max($edge, $far)}]
            lappend vias $center($c) [expr {$y1 + 0.5}]
        }
    }

    # Draw the g2 half and its g1 mirror
    foreach {layer x1 y1 x2 y2} $plates {
        shapes 0 0 [list $layer $x1 $y1 $x2 $y2 $layer $x1 [expr {$mirror - $y2}] $x2 [expr {$mirror - $y1}]]
    }
    foreach {x y} $vias {
        via via2 $x $y 0.8
        via via2 $x [expr {$mirror - $y}] 0.8
    }

    # ROW 2
    # Row 2 plates drop to the g1 side's bus b, clear of the row 1 stubs.
    set bottom(2) [expr {$base(2) + 1.855}]
    set upper(2) [expr {$base(2) + 23.465}]
    set middle [expr {($bottom(2) + $upper(2)) / 2}]
    set vssbus [expr {$mirror - [lindex $bus(mid,b) 1]}]
    foreach c {0 1 2} {
        shapes $center($c) 0 [list m3 -6 $vssbus -4 $base(2)]
        via via2 [expr {$center($c) - 5}] [expr {$vssbus + 0.5}] 0.8
    }
    shapes 0 0 [list \
        m4 [expr {$left(1) + 21.5}] [expr {$middle - 2}] [expr {$left(2) + 0.9}] [expr {$middle + 2}] \
        m4 [expr {$left(2) + 21.5}] 68.75 [expr {$switchx - 1.5}] 69.55 \
        m4 [expr {$left(0) + 2}] [expr {$base(2) + 0.3}] [expr {$left(0) + 20}] [expr {$base(2) + 2.2}]]

    # EDGE WIRES
    # The bottom vss buses run on to the vss riser left of the switches, col and ramp leave on the left.
    shapes 0 0 [list \
        m2 $lastx 1.0 [expr {$switchx - 2.7}] 2.0 \
        m2 $lastx 3.0 [expr {$switchx - 2.7}] 4.0 \
        m2 0 104.0 3.5 105.0 \
        m3 0 131.0 1.5 132.0]
    via via2 3.0 104.5 0.8

    # SWITCHES
    # Origin at the ring's left edge on the mirror axis, g2 devices above it and g1 devices below.
    set x0 $switchx
    set y0 $axis
    set lvt sky130_fd_pr__nfet_01v8_lvt
    place $lvt XD2 [expr {$x0 + 1.135}] [expr {$y0 + 0.4}] w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    place $lvt XS2 [expr {$x0 + 2.635}] [expr {$y0 + 0.4}] w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    place $lvt XD1 [expr {$x0 + 1.135}] [expr {$y0 - 1.97}] w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    place $lvt XS1 [expr {$x0 + 2.635}] [expr {$y0 - 2.97}] w 2 l 0.15 nf 1 guard 0 topc 1 botc 0

    # Guard ring, tied to the vss riser on its left
    # Contacts stop short of the corners, because tap and li must extend past their ends.
    shapes $x0 $y0 {
        psubdiff -0.12 -3.59 0.29 3.59
        psubdiff 4.08 -3.59 4.49 3.59
        psubdiff -0.12 3.18 4.49 3.59
        psubdiff -0.12 -3.59 4.49 -3.18
        li -0.08 -3.55 0.25 3.55
        li 4.12 -3.55 4.45 3.55
        li -0.08 3.22 4.45 3.55
        li -0.08 -3.55 4.45 -3.22
        psubdiffcont 0 -3.1 0.17 3.1
        psubdiffcont 4.2 -3.1 4.37 3.1
        psubdiffcont 0.4 3.3 3.97 3.47
        psubdiffcont 0.4 -3.47 3.97 -3.3
        mcon 0 1.8 0.17 2.3
        m1 -3.5 1.74 0.23 2.36
    }
    via via1 [expr {$x0 - 3.1}] [expr {$y0 + 2.05}] 0.8

    # Gates, az_off on the dummies and az_on on the switches
    shapes $x0 $y0 {
        m1 1.355 -0.68 1.645 0.68
        m1 1.355 -0.1 6.0 0.1
        li 2.9 -0.65 3.1 0.65
        m1 2.855 0.45 5.3 0.68
        m1 2.75 -0.68 3.25 -0.45
    }
    via via1 [expr {$x0 + 5.05}] [expr {$y0 + 0.565}] 0.5
    via via1 [expr {$x0 + 5.75}] $y0 0.5

    # g2 and g1 nodes, one the mirror of the other
    foreach {layer x1 y1 x2 y2} {
        m1 1.165 1.84 1.835 4.3
        m1 2.665 2.84 2.895 4.3
        m1 1.165 3.9 2.895 4.3
    } {
        shapes $x0 $y0 [list $layer $x1 $y1 $x2 $y2 $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    }
    stack [expr {$x0 + 1.5}] [expr {$y0 + 4.3}] {via1 via2 via3} 0.8
    stack [expr {$x0 + 1.5}] [expr {$y0 - 4.3}] {via1 via2 via3} 0.8

    # vout to the right edge, vaz to the vaz plates and the bottom edge
    shapes $x0 $y0 [list \
        m1 3.105 2.84 3.335 5.5 \
        m1 3.105 5.2 5.25 5.5 \
        m2 4.75 5.05 [expr {$right - $x0}] 5.65 \
        m1 3.105 -5.8 3.335 -2.84 \
        m1 -2.3 -5.8 3.335 -5.5]
    via via1 [expr {$x0 + 5.0}] [expr {$y0 + 5.35}] 0.5
    stack [expr {$x0 - 1.9}] [expr {$y0 - 5.5}] {via1 via2 via3} 0.8

    # INVERTERS
    # XI1 makes az_off from az, XI2 makes az_on from az_off. Origin at the vss rail's lower edge.
    set xi [expr {$x0 + 6.5}]
    set yi [expr {$y0 - 4.65}]
    foreach {gate nmos pmos} {1.2 XI1N XI1P 2.8 XI2N XI2P} {
        place sky130_fd_pr__nfet_01v8 $nmos [expr {$xi + $gate - 0.365}] [expr {$yi + 1.07}] \
            w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
        place sky130_fd_pr__pfet_01v8 $pmos [expr {$xi + $gate - 0.545}] [expr {$yi + 2.36}] \
            w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
        shapes [expr {$xi + $gate}] $yi {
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
        via via1 [expr {$xi + $gate + 0.675}] [expr {$yi + 3.35}] 0.5
    }

    # Rails, taps and the tie to the switch ring
    shapes $xi $yi {
        m1 -0.5 0 4.6 0.5
        psubdiff -2.42 0.045 4.52 0.455
        li -2.38 0.085 4.48 0.415
        psubdiffcont -2.1 0.165 4.2 0.335
        mcon -0.4 0.165 4.4 0.335
        li -2.38 0.085 -2.05 1.35
        m1 0 4.5 4.6 5.0
        nwell -0.45 2.36 4.75 5.2
        nsubdiff -0.2 4.545 4.52 4.955
        li -0.16 4.585 4.48 4.915
        nsubdiffcont 0.1 4.665 4.2 4.835
        mcon 0.2 4.665 4.4 4.835
    }

    # Input, outputs and supply
    shapes $xi $yi {
        m1 -0.2 2.0 1.2 2.3
        m1 1.75 2.0 2.8 2.3
        m2 -1.0 3.1 2.125 3.6
        m2 -1.0 3.1 -0.5 4.9
        m2 3.225 3.1 3.725 5.8
        m2 -1.7 5.4 3.725 5.8
    }
    via via1 [expr {$xi + 0.05}] [expr {$yi + 2.15}] 0.5
    via via1 [expr {$xi + 4.3}] [expr {$yi + 4.75}] 0.5

    # RISERS TO THE BOTTOM EDGE
    shapes 0 0 [list \
        m2 [expr {$x0 - 3.5}] 0 [expr {$x0 - 2.7}] [expr {$y0 + 2.36}] \
        m2 [expr {$x0 - 2.3}] 0 [expr {$x0 - 1.5}] [expr {$y0 - 5.5}] \
        m2 [expr {$xi - 0.25}] 0 [expr {$xi + 0.35}] [expr {$yi + 2.4}] \
        m2 [expr {$xi + 4.0}] 0 [expr {$xi + 4.6}] [expr {$yi + 5.0}]]
}

proc core_amp {} {
    set load_l 0.5

    # DEVICE SIZES
    set pair_w 5.0                 ;# XM1, XM2 as four fingers each
    set pair_l 0.5
    set load_w 3.75                ;# XM3, XM4 as four fingers each
    set order {dummy A B B A A B B A dummy}

    # Offsets of the kit's MOS generator, measured from the channel.
    # The pfet generator sets its gate contact further out than the nfet one.
    set extension 0.29             ;# diffusion beyond the gate edge
    set contact 0.145              ;# gate edge to source/drain contact center
    set npad 0.275                 ;# diffusion edge to gate contact center, nfet
    set ppad 0.32                  ;# same for pfet

    # FLOORPLAN
    # Fingers stand on separate diffusions. The 0.7 um gap keeps the implant
    # edges of neighbouring fingers legal without any fill.
    set gap 0.7
    set ring 0.34
    set well 0.4                   ;# n-well beyond the n-tap ring
    set pair_pitch [expr {$pair_l + 2*$extension + $gap}]
    set load_pitch [expr {$load_l + 2*$extension + $gap}]
    set half [expr {5*max($pair_pitch, $load_pitch) + 0.3}]
    set center [expr {$well + $ring + $half}]
    set right [expr {$center + $half + $ring + $well}]

    set pair_y [expr {$ring + 0.4 + $pair_w/2 + $npad + 0.165}]
    set pair_top [expr {$pair_y + $pair_w/2 + $npad + 0.165 + 0.4 + $ring}]
    set well_y [expr {$pair_top + 1.0}]
    set load_y [expr {$well_y + $well + $ring + 0.3 + $load_w/2 + $ppad + 0.235}]
    set load_top [expr {$load_y + $load_w/2 + $ppad + 0.165 + 0.4 + $ring}]

    # Contact strips stop short of the ring corners, where the tap could not
    # enclose them by 0.12 um along either direction.
    set tap_ring {{diff cont x1 y1 x2 y2 t} {
        set across [expr {($t - 0.17)/2}]
        set along [expr {$t + 0.15}]
        foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $t}] $along $across] \
                [list $x1 [expr {$y2 - $t}] $x2 $y2 $along $across] \
                [list $x1 $y1 [expr {$x1 + $t}] $y2 $across $along] \
                [list [expr {$x2 - $t}] $y1 $x2 $y2 $across $along]] {
            lassign $side a b c d dx dy
            rect [list $diff li m1] $a $b $c $d
            rect [list $cont mcon] [expr {$a + $dx}] [expr {$b + $dy}] \
                [expr {$c - $dx}] [expr {$d - $dy}]
        }
    }}
    set centred {{type name w l x y} {
        box 0 0 0 0
        magic::gencell sky130::$type $name w $w l $l nf 1 guard 0 topc 1 botc 1
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [expr {round($x*200) - ($x2 - $x1)/2}]i [expr {round($y*200) - ($y2 - $y1)/2}]i
        select clear
    }}

    load core_amp -silent

    # INPUT PAIR
    set count {A 0 B 0 dummy 0}
    set index 0
    foreach kind $order {
        set x [expr {$center + ($index - 4.5)*$pair_pitch}]
        dict incr count $kind
        set name [dict get {A XM1 B XM2 dummy XDUM} $kind]_[dict get $count $kind]
        apply $centred sky130_fd_pr__nfet_01v8_lvt $name $pair_w $pair_l $x $pair_y
        set drain [expr {$x - $pair_l/2 - $contact}]
        set source [expr {$x + $pair_l/2 + $contact}]
        set pad [expr {$pair_w/2 + $npad}]
        switch $kind {
            A {
                via via1 $drain $pair_y {0.32 0.26}
                via via1 $source [expr {$pair_y - 1.5}] {0.32 0.26}
                via via1 $x [expr {$pair_y + $pad + 0.015}] {0.32 0.26}
            }
            B {
                via via1 $drain [expr {$pair_y + 1.5}] {0.32 0.26}
                via via1 $source [expr {$pair_y - 1.5}] {0.32 0.26}
                via via1 $x [expr {$pair_y - $pad - 0.015}] {0.32 0.26}
            }
            dummy {
                set edge [expr {$pair_l/2 + 0.26}]
                set outer [expr {$index == 0 ? $well : $right - $well}]
                rect m1 [expr {min($outer, $x - $edge)}] [expr {$pair_y - $pad - 0.115}] \
                    [expr {max($outer, $x + $edge)}] [expr {$pair_y + $pad + 0.115}]
            }
        }
        incr index
    }

    # PAIR WIRING
    set first [expr {$center - 3.5*$pair_pitch - $pair_l/2 - $contact - 0.25}]
    set last [expr {$center + 3.5*$pair_pitch + $pair_l/2 + $contact + 0.25}]
    set pad [expr {$pair_w/2 + $npad + 0.015}]
    rect m2 0 [expr {$pair_y + $pad - 0.25}] $last [expr {$pair_y + $pad + 0.25}]   ;# g1
    rect m2 0 [expr {$pair_y - $pad - 0.25}] $last [expr {$pair_y - $pad + 0.25}]   ;# g2
    foreach offset {-1.5 0 1.5} {
        rect m2 $first [expr {$pair_y + $offset - 0.25}] $last [expr {$pair_y + $offset + 0.25}]
    }

    # SUBSTRATE RING
    apply $tap_ring psd psc $well 0 [expr {$right - $well}] $pair_top $ring

    # MIRROR LOAD
    set count {A 0 B 0 dummy 0}
    set index 0
    set pad [expr {$load_w/2 + $ppad}]
    foreach kind $order {
        set x [expr {$center + ($index - 4.5)*$load_pitch}]
        dict incr count $kind
        set name [dict get {A XM3 B XM4 dummy XDUM} $kind]_[dict get $count $kind]
        if {$kind eq "dummy"} {set name XDUM_[expr {[dict get $count dummy] + 2}]}
        apply $centred sky130_fd_pr__pfet_01v8 $name $load_w $load_l $x $load_y
        set drain [expr {$x - $load_l/2 - $contact}]
        set source [expr {$x + $load_l/2 + $contact}]
        switch $kind {
            A {
                via via1 $drain [expr {$load_y - 1.0}] {0.32 0.26}
                via via1 $source [expr {$load_y + 1.0}] {0.32 0.26}
                rect m1 [expr {$drain - 0.115}] [expr {$load_y - $pad - 0.115}] \
                    [expr {$drain + 0.115}] [expr {$load_y - $load_w/2}]
            }
            B {
                via via1 $drain $load_y {0.32 0.26}
                via via1 $source [expr {$load_y + 1.0}] {0.32 0.26}
            }
            dummy {
                set edge [expr {$load_l/2 + 0.26}]
                set outer [expr {$index == 0 ? $well : $right - $well}]
                rect m1 [expr {min($outer, $x - $edge)}] [expr {$load_y - $pad - 0.115}] \
                    [expr {max($outer, $x + $edge)}] [expr {$load_y + $pad + 0.115}]
            }
        }
        incr index
    }

    # LOAD WIRING
    # The diode connection runs in metal1 from the XM3 drains to a gate bar under the row.
    # A second bar joins the upper gate contacts, whose pads alone are under the metal1
    # minimum area once load_l drops below 0.5 um.
    set first [expr {$center - 3.5*$load_pitch - $load_l/2 - $contact - 0.25}]
    set last [expr {$center + 3.5*$load_pitch + $load_l/2 + $contact + 0.25}]
    set bar_left [expr {$first + 0.135}]                                      ;# outer edge of the first drain
    rect m1 $bar_left [expr {$load_y - $pad - 0.315}] \
        [expr {$center + 3.5*$load_pitch}] [expr {$load_y - $pad + 0.115}]
    rect m1 [expr {$center - 3.5*$load_pitch}] [expr {$load_y + $pad - 0.115}] \
        [expr {$center + 3.5*$load_pitch}] [expr {$load_y + $pad + 0.115}]
    rect m2 $first [expr {$load_y - 1.25}] $last [expr {$load_y - 0.75}]     ;# load
    rect m2 0 [expr {$load_y - 0.25}] $last [expr {$load_y + 0.25}]          ;# vout
    set side [expr {$well + $ring/2}]
    rect m2 [expr {$side - 0.16}] [expr {$load_y + 0.75}] [expr {$right - $side + 0.16}] \
        [expr {$load_y + 1.25}]
    via via1 $side [expr {$load_y + 1.0}] {0.32 0.26}
    via via1 [expr {$right - $side}] [expr {$load_y + 1.0}] {0.32 0.26}

    # N-WELL AND TAP RING
    set well_top [expr {$load_top + $well}]
    rect nwell 0 $well_y $right $well_top
    apply $tap_ring nsd nsc $well [expr {$well_y + $well}] [expr {$right - $well}] $load_top $ring

    # ROW TO ROW
    via via2 [expr {$center - 1.0}] $pair_y 0.5
    via via2 [expr {$center - 1.0}] [expr {$load_y - 1.0}] 0.5
    rect m3 [expr {$center - 1.3}] $pair_y [expr {$center - 0.7}] [expr {$load_y - 1.0}]
    via via2 [expr {$center + 1.0}] [expr {$pair_y + 1.5}] 0.5
    via via2 [expr {$center + 1.0}] $load_y 0.5
    rect m3 [expr {$center + 0.7}] [expr {$pair_y + 1.5}] [expr {$center + 1.3}] $load_y

    # TAIL, VSS AND VDD PINS
    via via2 $center [expr {$pair_y - 1.5}] 0.5
    rect m3 [expr {$center - 0.3}] 0 [expr {$center + 0.3}] [expr {$pair_y - 1.5}]
    foreach x {1.5 2.1} {
        via via1 $x [expr {$ring/2}] {0.32 0.26}
    }
    rect m2 1.2 0 2.4 [expr {$ring/2 + 0.13}]
    set top_side [expr {$load_top - $ring/2}]
    foreach x [list [expr {$center - 0.3}] [expr {$center + 0.3}]] {
        via via1 $x $top_side {0.32 0.26}
    }
    rect m2 [expr {$center - 0.6}] [expr {$top_side - 0.13}] [expr {$center + 0.6}] $well_top

    select top cell

    # Pin rectangles for the caller to label, as {net layer x1 y1 x2 y2} in um.
    set gate [expr {$pair_w/2 + $npad + 0.015}]
    set pins {}
    foreach {net layer x1 y1 x2 y2} [list \
            g1 m2 0 [expr {$pair_y + $gate - 0.25}] 1.0 [expr {$pair_y + $gate + 0.25}] \
            g2 m2 0 [expr {$pair_y - $gate - 0.25}] 1.0 [expr {$pair_y - $gate + 0.25}] \
            vout m2 0 [expr {$load_y - 0.25}] 1.0 [expr {$load_y + 0.25}] \
            tail m3 [expr {$center - 0.3}] 0 [expr {$center + 0.3}] 0.6 \
            vss m2 1.2 0 2.4 [expr {$ring/2 + 0.13}] \
            vdd m2 [expr {$center - 0.6}] [expr {$top_side + 0.13}] [expr {$center + 0.6}] $well_top] {
        lappend pins $net $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
    }
    return $pins
}

proc core_bias {} {
    set diode_w 0.5   ;# XMQ width, a quarter of the unit

    load core_bias -silent
    box 0 0 0 0

    # Substrate or well tap strip, 0.5 um across, with licon and mcon along its length.
    set tap {{diff contact x1 y1 x2 y2} {
        set across [expr {$x2 - $x1 < $y2 - $y1 ? "x" : "y"}]
        foreach {layer inset_across inset_along} [list $diff 0 0 li 0.1 0.12 $contact 0.165 0.2 \
                mcon 0.165 0.2 m1 0.105 0.14] {
            if {$across eq "x"} {
                set dx $inset_across; set dy $inset_along
            } else {
                set dx $inset_along; set dy $inset_across
            }
            box [format %.3fum [expr {$x1 + $dx}]] [format %.3fum [expr {$y1 + $dy}]] \
                [format %.3fum [expr {$x2 - $dx}]] [format %.3fum [expr {$y2 - $dy}]]
            paint $layer
        }
    }}

    # ARRAY GRID
    # Units are 8.58 x 2.88 um with the gate length horizontal. Strip offsets below
    # (0.03, 0.31, 8.27 and 8.32 um) are those the kit's generator draws with guard 0.
    # Tail drains leave 0.8 um up the drain strip and the centre column's drains at
    # 2.05 um, so the two kinds of stub never meet.
    set unit_w 8.58
    set pitch 3.38
    set array_y 1.2
    set array_x 48.0
    set col_x [list [expr {$array_x + 0.9}] [expr {$array_x + 0.9 + $unit_w + 1.6}]]
    lappend col_x [expr {[lindex $col_x 1] + $unit_w + 1.3}]
    set source_side {left right left}
    set tap_b [expr {[lindex $col_x 1] + $unit_w + 0.4}]
    set trunk_x [list [expr {[lindex $col_x 0] + $unit_w + 0.8}] [expr {[lindex $col_x 2] + $unit_w + 0.8}]]
    set spine_x [expr {[lindex $trunk_x 1] + 0.86}]
    set top_y [expr {$array_y + 10 * $pitch + 1.1}]
    set tail_slot 0.8
    set special_slot 2.05

    # centre column holds the sink bottoms, the reference unit and the copy
    set plan {
        {DUM T T T T T T T T DUM}
        {DUM T T XMB1 XMR1 XMC0 XMB2 T T DUM}
        {DUM T T T T T T T T DUM}
    }
    array set special_net {XMB1 mid XMR1 ref_mid XMC0 pgate XMB2 mid}

    # ARRAY UNITS
    set tail_count 0
    set dummy_count 0
    for {set c 0} {$c < 3} {incr c} {
        set x [lindex $col_x $c]
        for {set r 0} {$r < 10} {incr r} {
            set y [expr {$array_y + $r * $pitch}]
            set kind [lindex $plan $c $r]
            if {$kind eq "T"} {
                set name XMT[incr tail_count]
            } elseif {$kind eq "DUM"} {
                set name XDUM_[incr dummy_count]
            } else {
                set name $kind
            }
            place sky130_fd_pr__nfet_01v8 $name $x $y w 2 l 8 nf 1 guard 0

            if {[lindex $source_side $c] eq "left"} {
                set drain_x [expr {$x + $unit_w - 0.145}]
            } else {
                set drain_x [expr {$x + 0.145}]
            }

            # source to the tap beside the column
            if {$c == 0} {
                rect m1 [expr {$array_x + 0.2}] [expr {$y + 0.94}] [expr {$x + 0.26}] [expr {$y + 1.94}]
            } elseif {$c == 1} {
                rect m1 [expr {$x + 8.32}] [expr {$y + 0.94}] [expr {$tap_b + 0.3}] [expr {$y + 1.94}]
            } else {
                rect m1 [expr {$tap_b + 0.2}] [expr {$y + 0.94}] [expr {$x + 0.26}] [expr {$y + 1.94}]
            }

            if {$kind eq "DUM"} {
                # gate, drain and source of a dummy tied together on its outer edge
                if {$r == 0} {
                    rect m1 [expr {$x + 0.03}] [expr {$y + 0.05}] [expr {$x + 8.55}] [expr {$y + 0.44}]
                } else {
                    rect m1 [expr {$x + 0.03}] [expr {$y + 2.44}] [expr {$x + 8.55}] [expr {$y + 2.83}]
                }
            } elseif {$kind eq "T"} {
                set stub_y [expr {$y + $tail_slot}]
                set trunk [lindex $trunk_x [expr {$c == 2}]]
                via via1 $drain_x $stub_y {0.32 0.26}
                rect m2 [expr {min($drain_x, $trunk) - 0.16}] [expr {$stub_y - 0.2}] \
                    [expr {max($drain_x, $trunk) + 0.19}] [expr {$stub_y + 0.2}]
                via via2 $trunk $stub_y {0.38 0.28} {0.38 0.38}
            } else {
                # special drains leave the array to the left on metal2
                set stub_y [expr {$y + $special_slot}]
                set line_end [expr {$special_net($kind) eq "mid" ? $array_x - 1.7 : $array_x - 1.05}]
                via via1 $drain_x $stub_y {0.32 0.26}
                rect m2 $line_end [expr {$stub_y - 0.2}] [expr {$drain_x + 0.16}] [expr {$stub_y + 0.2}]
            }
        }
    }

    # GATE BRIDGES AND VBN LINES
    # Gap 3 carries iref to the reference unit, so no vbn line runs there and the
    # reference unit's top gate is not bridged in gap 4.
    foreach gap {1 2 4 5 6 7} {
        set y [expr {$array_y + $gap * $pitch}]
        set line_x1 [expr {$gap == 1 ? $array_x - 1.05 : [lindex $col_x 0]}]
        rect m2 $line_x1 [expr {$y + 2.93}] [expr {$spine_x + 0.25}] [expr {$y + 3.33}]
        for {set c 0} {$c < 3} {incr c} {
            if {$gap == 4 && $c == 1} continue
            set x [lindex $col_x $c]
            rect m1 [expr {$x + 0.31}] [expr {$y + 2.60}] [expr {$x + 8.27}] [expr {$y + $pitch + 0.28}]
            via via1 [expr {$x + 4.29}] [expr {$y + 3.13}] {0.32 0.26}
        }
    }
    rect m2 [expr {$spine_x - 0.25}] [expr {$array_y + $pitch + 2.93}] \
        [expr {$spine_x + 0.25}] [expr {$array_y + 7 * $pitch + 3.33}]

    # iref to the bottom gate of XMR1
    set iref_y [expr {$array_y + 4 * $pitch + 0.165}]
    set iref_x [expr {[lindex $col_x 1] + 4.29}]
    via via1 $iref_x $iref_y {0.32 0.26}
    rect m2 [expr {$array_x - 1.05}] [expr {$iref_y - 0.2}] [expr {$iref_x + 0.16}] [expr {$iref_y + 0.2}]

    # TAIL TRUNKS
    foreach x $trunk_x {
        rect m3 [expr {$x - 0.2}] [expr {$array_y + $pitch + $tail_slot - 0.2}] [expr {$x + 0.2}] $top_y
    }
    rect m3 [expr {[lindex $trunk_x 0] - 0.2}] [expr {$top_y - 0.6}] [expr {[lindex $trunk_x 1] + 0.2}] $top_y

    # ARRAY TAPS
    set array_top [expr {$array_y + 9 * $pitch + 2.88}]
    apply $tap psubdiff psc $array_x 0 [expr {$array_x + 0.5}] $array_top
    apply $tap psubdiff psc $tap_b 0 [expr {$tap_b + 0.5}] $array_top
    apply $tap psubdiff psc $array_x 0 [expr {$tap_b + 0.5}] 0.5
    via via1 [expr {$tap_b - 5.0}] 0.25 {0.32 0.26}
    rect m2 [expr {$tap_b - 5.3}] 0 [expr {$tap_b - 4.7}] 0.6

    # RESISTORS
    # Both lie along the bottom, turned to run horizontally.
    place sky130_fd_pr__res_high_po_0p35 XRZ 0.5 0.4 l 42 guard 0
    select cell XRZ
    clockwise 90
    place sky130_fd_pr__res_high_po_0p35 XRF 3.5 1.6 l 35 guard 0
    select cell XRF
    clockwise 90
    foreach name {XRZ XRF} {
        select cell $name
        set bounds [box values]
        set res_x1($name) [expr {[lindex $bounds 0] * 0.005}]
        set res_x2($name) [expr {[lindex $bounds 2] * 0.005}]
        set res_y($name) [expr {[lindex $bounds 1] * 0.005 + 0.175}]
    }
    select clear

    # NMOS TAP ROW
    set nmos_y 3.9
    apply $tap psubdiff psc 0.5 2.9 [expr {$array_x + 0.5}] 3.4

    # CASCODE DIODE
    set diode_x 1.9
    place sky130_fd_pr__nfet_01v8 XMQ $diode_x $nmos_y w $diode_w l 8 nf 1 guard 0
    rect m1 1.3 [expr {$nmos_y + 0.44}] [expr {$diode_x + 0.26}] [expr {$nmos_y + 0.44 + $diode_w}]
    rect m1 1.3 3.2 1.7 [expr {$nmos_y + 0.44 + $diode_w}]
    rect m1 [expr {$diode_x + 8.0}] [expr {$nmos_y + $diode_w + 0.34}] \
        [expr {$diode_x + 8.55}] [expr {$nmos_y + $diode_w + 0.83}]
    set vcn_stubs [list [list [expr {$diode_x + 8.275}] [expr {$nmos_y + $diode_w + 0.585}]]]

    # VSS END OF XRZ
    rect m1 0.6 0.45 1.1 3.2

    # TRACKS
    # Horizontal metal3 over the left half. The metal2 lines from the array change to
    # metal3 just left of it.
    set track_y(vbn) [expr {$array_y + $pitch + 3.13}]
    set track_y(col) 9.2
    set track_y(vcn) 10.6
    set track_y(mid) [expr {$array_y + 3 * $pitch + $special_slot}]
    set track_y(iref) $iref_y
    set track_y(ref_mid) [expr {$array_y + 4 * $pitch + $special_slot}]
    set track_y(pgate) [expr {$array_y + 5 * $pitch + $special_slot}]
    set mid_upper_y [expr {$array_y + 6 * $pitch + $special_slot}]
    set join_x [expr {$array_x - 0.86}]

    foreach net {iref ref_mid pgate vbn} {
        via via2 $join_x $track_y($net) {0.38 0.28} {0.38 0.38}
    }
    set mid_x [expr {$array_x - 1.54}]
    rect m2 [expr {$mid_x - 0.16}] [expr {$track_y(mid) - 0.2}] [expr {$mid_x + 0.16}] [expr {$mid_upper_y + 0.2}]
    via via2 $mid_x $track_y(mid) {0.38 0.28} {0.38 0.38}

    # CASCODES
    set stubs {}
    foreach {name x source drain} {XMR2 11.5 ref_mid iref XMS1 17.1 mid col XMS2 22.7 mid col} {
        place sky130_fd_pr__nfet_01v8 $name $x $nmos_y w 2 l 4 nf 1 guard 0
        lappend stubs [list [expr {$x + 0.145}] [expr {$nmos_y + 1.44}] $source]
        lappend stubs [list [expr {$x + 4.435}] [expr {$nmos_y + 1.44}] $drain]
        lappend vcn_stubs [list [expr {$x + 2.29}] [expr {$nmos_y + 2.715}]]
    }
    foreach point $vcn_stubs {
        lappend stubs [list {*}$point vcn]
    }

    # AUTO-ZERO DIODE
    set lvt_x 44.9
    place sky130_fd_pr__nfet_01v8_lvt XMD $lvt_x $nmos_y w 2 l 0.5 nf 1 guard 0
    rect m1 [expr {$lvt_x + 0.4}] [expr {$nmos_y + 2.3}] [expr {$lvt_x + 1.05}] [expr {$nmos_y + 2.83}]
    set vaz_low_x [expr {$lvt_x + 0.145}]
    via via1 $vaz_low_x [expr {$nmos_y + 1.44}] {0.32 0.26}
    rect m2 [expr {$vaz_low_x - 0.16}] [expr {$res_y(XRZ) - 0.13}] [expr {$vaz_low_x + 0.16}] [expr {$nmos_y + 1.57}]
    via via1 $vaz_low_x $res_y(XRZ) {0.32 0.26}

    # PMOS MIRROR
    # Gate contacts only on top, so every source strip drops straight to the n-tap below.
    set pmos_y 31.0
    set pmos_x 3.0
    set pmos_pitch 5.2
    rect nwell 0.1 [expr {$pmos_y - 1.3}] [expr {$pmos_x + 8 * $pmos_pitch - 0.05}] [expr {$pmos_y + 2.81}]
    apply $tap nsubdiff nsc 0.5 [expr {$pmos_y - 0.9}] [expr {$pmos_x + 8 * $pmos_pitch - 0.45}] [expr {$pmos_y - 0.4}]
    set k 0
    set vaz_stubs {}
    set pmos_dummies 0
    foreach {name drain} {DUM vdd XMP2 vaz XMP3 vaz XMP0 pgate XMP1 vcn XMP4 vaz XMP5 vaz DUM vdd} {
        set x [expr {$pmos_x + $k * $pmos_pitch}]
        if {$name eq "DUM"} {
            set name XDUM_[expr {$dummy_count + [incr pmos_dummies]}]
        }
        place sky130_fd_pr__pfet_01v8 $name $x $pmos_y w 2 l 4 nf 1 guard 0 botc 0
        rect m1 [expr {$x + 0.21}] [expr {$pmos_y - 0.6}] [expr {$x + 0.44}] [expr {$pmos_y + 0.31}]
        set drain_x [expr {$x + 4.615}]
        if {$drain eq "vdd"} {
            rect m1 [expr {$x + 4.5}] [expr {$pmos_y - 0.6}] [expr {$x + 4.73}] [expr {$pmos_y + 0.31}]
            rect m1 [expr {$x + 0.21}] [expr {$pmos_y + 2.0}] [expr {$x + 0.7}] [expr {$pmos_y + 2.745}]
        } elseif {$drain eq "vaz"} {
            lappend vaz_stubs $drain_x
        } else {
            lappend stubs [list $drain_x [expr {$pmos_y + 1.31}] $drain]
        }
        if {$name eq "XMP0"} {
            rect m1 [expr {$x + 4.5}] [expr {$pmos_y + 2.2}] [expr {$x + 4.73}] [expr {$pmos_y + 2.745}]
        }
        incr k
    }
    rect m1 [expr {$pmos_x + $pmos_pitch + 0.49}] [expr {$pmos_y + 2.515}] \
        [expr {$pmos_x + 6 * $pmos_pitch + 4.45}] [expr {$pmos_y + 2.745}]

    # STUBS TO TRACKS
    foreach stub $stubs {
        lassign $stub x y net
        set ty $track_y($net)
        via via1 $x $y {0.32 0.26}
        rect m2 [expr {$x - 0.16}] [expr {min($y, $ty) - 0.14}] [expr {$x + 0.16}] [expr {max($y, $ty) + 0.14}]
        via via2 $x $ty {0.38 0.28} {0.38 0.38}
        if {![info exists track_min($net)] || $x < $track_min($net)} {set track_min($net) $x}
        if {![info exists track_max($net)] || $x > $track_max($net)} {set track_max($net) $x}
    }

    # iref and vbn ends of XRF
    set iref_res_x [expr {$res_x1(XRF) + 1.08}]
    set vbn_res_x [expr {$res_x2(XRF) - 1.08}]
    foreach {x net} [list $iref_res_x iref $vbn_res_x vbn] {
        via via1 $x $res_y(XRF) {0.32 0.26}
        rect m2 [expr {$x - 0.16}] [expr {$res_y(XRF) - 0.13}] [expr {$x + 0.16}] [expr {$track_y($net) + 0.14}]
        via via2 $x $track_y($net) {0.38 0.28} {0.38 0.38}
    }
    set track_max(vbn) $join_x
    set track_min(vbn) $vbn_res_x
    foreach net {iref ref_mid pgate} {
        set track_max($net) $join_x
    }
    set track_max(mid) $mid_x
    foreach net {col vcn mid iref} {
        set track_min($net) 0
    }
    foreach net {vbn col vcn mid iref ref_mid pgate} {
        rect m3 [expr {max($track_min($net) - 0.19, 0)}] [expr {$track_y($net) - 0.2}] \
            [expr {$track_max($net) + 0.19}] [expr {$track_y($net) + 0.2}]
    }
    foreach net {col vcn mid iref} {
        rect m3 0 [expr {$track_y($net) - 0.3}] 1.0 [expr {$track_y($net) + 0.3}]
    }

    # VAZ
    # The bar stays over the left half. XMD reaches it through a jog onto the stub of XMP5.
    set vaz_last [lindex $vaz_stubs end]
    rect m3 $pmos_x [expr {$top_y - 0.6}] [expr {$vaz_last + 0.19}] $top_y
    foreach x $vaz_stubs {
        set y [expr {$pmos_y + 1.31}]
        via via1 $x $y {0.32 0.26}
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$top_y - 0.16}]
        via via2 $x [expr {$top_y - 0.3}] {0.38 0.28} {0.38 0.38}
    }
    set jog_y [expr {$top_y - 1.3}]
    set x [expr {$lvt_x + 0.725}]
    set y [expr {$nmos_y + 2.565}]
    via via1 $x $y {0.32 0.26}
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$jog_y + 0.14}]
    via via2 $x $jog_y {0.38 0.28} {0.38 0.38}
    via via2 $vaz_last $jog_y {0.38 0.28} {0.38 0.38}
    rect m3 [expr {$vaz_last - 0.19}] [expr {$jog_y - 0.2}] [expr {$x + 0.19}] [expr {$jog_y + 0.2}]

    # VDD
    via via1 0.8 [expr {$pmos_y - 0.65}] {0.32 0.26}
    rect m2 0.5 [expr {$pmos_y - 0.78}] 1.1 $top_y

    select clear
    box 0 0 0 0
}

proc core_band {} {
    load core_band -silent
    box 0 0 0 0

    # FLOORPLAN
    # The load stands over a row of the two drivers and the switch. Origin at the load's left edge
    # and the row's vss rail.
    set xi 10.0
    set sw [expr {$xi + 5.6}]
    set capy 6.0

    # LOAD
    rect {} 0 $capy 0 $capy
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCL w 17 l 17
    select clear

    # DRIVERS
    # XI3 makes band_off from band, XI4 makes band_on from band_off, as the az drivers do.
    foreach {gate nmos pmos} {1.2 XI3N XI3P 2.8 XI4N XI4P} {
        place sky130_fd_pr__nfet_01v8 $nmos [expr {$xi + $gate - 0.365}] 1.07 \
            w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
        place sky130_fd_pr__pfet_01v8 $pmos [expr {$xi + $gate - 0.545}] 2.36 \
            w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1
        shapes [expr {$xi + $gate}] 0 {
            m1 -0.145 1.78 0.145 2.655
            m1 -0.335 0.25 -0.105 1.2
            m1 -0.335 3.7 -0.105 4.75
            m1 0.105 0.7 0.335 1.2
            m1 0.105 0.7 0.8 0.92
            m1 0.105 3.7 0.335 4.22
            m1 0.105 4.0 0.8 4.22
            m1 0.55 0.7 0.8 4.22
            m1 0.105 3.1 0.8 4.22
        }
    }
    shapes $xi 0 {
        m1 -0.2 2.0 1.2 2.3
        m1 1.75 2.0 2.8 2.3
    }
    via via1 [expr {$xi + 0.05}] 2.15 0.5

    # SWITCH
    # Clear of the drivers' n-well by more than the n-diffusion spacing. band_on comes over on metal1.
    place sky130_fd_pr__nfet_01v8 XSL [expr {$sw - 0.365}] 1.07 w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0
    shapes $sw 0 {
        m1 -0.335 0.25 -0.105 1.2
        m1 0.105 1.2 0.7 1.7
        m1 -2.25 2.2 0.145 2.43
    }
    via via1 [expr {$sw + 0.45}] 1.45 0.5

    # Bottom plate down to the switch, from beside the top plate
    via via2 17.95 [expr {$capy + 0.6}] 0.5
    shapes 0 0 [list \
        m2 17.7 1.2 18.2 [expr {$capy + 0.85}] \
        m2 [expr {$sw + 0.2}] 1.2 18.2 1.7]

    # RAILS AND TAPS
    shapes $xi 0 {
        m1 -0.5 0 6.3 0.5
        psubdiff -0.42 0.045 6.2 0.455
        li -0.38 0.085 6.16 0.415
        psubdiffcont -0.1 0.165 5.9 0.335
        mcon -0.3 0.165 6.1 0.335
        m1 0 4.5 9.6 5.0
        nwell -0.45 2.36 4.75 5.2
        nsubdiff -0.2 4.545 4.52 4.955
        li -0.16 4.585 4.48 4.915
        nsubdiffcont 0.1 4.665 4.2 4.835
        mcon 0.2 4.665 4.4 4.835
    }

    select clear
    box 0 0 0 0
}

# CORE
core_caps
core_amp
core_bias
core_band

load core -silent

# PLACEMENT
# Bias at the bottom, the capacitor array above it across a routing channel, and the pair to the
# array's right with its g1 pin level with the array's.
set bx 41.0
set by 3.0
set cx 6.0
set cy 47.0
set ax [expr {$cx + 101.0}]
set ay [expr {$cy + 51.8 - 6.47}]
getcell core_bias child 0 0 parent ${bx}um ${by}um
getcell core_caps child 0 0 parent ${cx}um ${cy}um
getcell core_amp child 0 0 parent ${ax}um ${ay}um
set right [expr {$ax + 24.0}]
set lx 111.0
set ly 129.0
getcell core_band child 0 0 parent ${lx}um ${ly}um

# INPUTS
# g1 on metal4 straight into the pair; g2 drops on metal5 across it.
set g1y [expr {$cy + 51.8}]
rect m4 [expr {$cx + 93.0}] [expr {$g1y - 0.5}] [expr {$ax - 0.6}] [expr {$g1y + 0.5}]
stack [expr {$ax - 0.9}] $g1y {via3 via2} 0.5
rect m2 [expr {$ax - 1.2}] [expr {$ay + 6.22}] [expr {$ax + 0.5}] [expr {$ay + 6.72}]

set g2x [expr {$cx + 96.5}]
set g2y [expr {$ay + 0.89}]
rect m4 [expr {$cx + 93.0}] [expr {$cy + 96.0}] [expr {$g2x + 0.8}] [expr {$cy + 99.0}]
via via4 $g2x [expr {$cy + 97.5}] 1.6
rect m5 [expr {$g2x - 0.8}] [expr {$g2y - 0.8}] [expr {$g2x + 0.8}] [expr {$cy + 98.3}]
via via4 $g2x $g2y 1.6
stack $g2x $g2y {via3 via2} 0.5
rect m2 $g2x [expr {$ay + 0.64}] [expr {$ax + 0.5}] [expr {$ay + 1.14}]

# OUTPUT
# vout leaves the array on metal2 for the latch, and drops on metal3 to the pair.
set vy [expr {$cy + 80.0}]
set vx [expr {$ax - 2.5}]
rect m2 [expr {$cx + 93.0}] [expr {$vy - 0.3}] $right [expr {$vy + 0.3}]
via via2 $vx $vy 0.5
rect m3 [expr {$vx - 0.25}] [expr {$ay + 11.83}] [expr {$vx + 0.25}] $vy
via via2 $vx [expr {$ay + 11.83}] 0.5
rect m2 $vx [expr {$ay + 11.58}] [expr {$ax + 0.5}] [expr {$ay + 12.08}]

# TAIL
rect m3 [expr {$ax + 9.64}] [expr {$by + 35.5}] [expr {$ax + 10.24}] [expr {$ay + 0.6}]

# CHANNEL
# vss on metal1 at the bottom of the channel, vdd on metal1 at its top, vaz and az on metal4 to the right.
set vssy [expr {$by + 40.0}]
set vddy [expr {$by + 42.0}]
rect m1 [expr {$cx + 77.0}] $vssy [expr {$right - 5.0}] [expr {$vssy + 1.0}]
rect m1 [expr {$bx + 0.5}] $vddy [expr {$right - 1.0}] [expr {$vddy + 1.0}]

# vss: array, pair, and round the bias's right side to its bottom pin
rect m2 [expr {$cx + 78.0}] [expr {$vssy + 0.1}] [expr {$cx + 78.8}] [expr {$cy + 1.0}]
via via1 [expr {$cx + 78.4}] [expr {$vssy + 0.5}] 0.4
rect m2 [expr {$ax + 1.2}] [expr {$vssy + 0.1}] [expr {$ax + 2.4}] [expr {$ay + 0.3}]
via via1 [expr {$ax + 1.8}] [expr {$vssy + 0.5}] 0.4
set vssx [expr {$right - 6.0}]
rect m2 [expr {$vssx - 0.5}] 0.5 [expr {$vssx + 0.5}] [expr {$vssy + 0.9}]
via via1 $vssx [expr {$vssy + 0.5}] 0.4
via via1 $vssx 1.0 0.4
rect m1 [expr {$bx + 62.76}] 0.5 [expr {$vssx + 0.5}] 1.5
rect m2 [expr {$bx + 62.76}] 0.5 [expr {$bx + 63.36}] [expr {$by + 0.6}]
via via1 [expr {$bx + 63.06}] 1.0 0.4

# vdd: bias, array, and up the right side to the pair's top pin
rect m2 [expr {$bx + 0.5}] [expr {$by + 35.5}] [expr {$bx + 1.1}] [expr {$vddy + 0.9}]
via via1 [expr {$bx + 0.8}] [expr {$vddy + 0.5}] 0.4
rect m2 [expr {$cx + 92.0}] [expr {$vddy + 0.1}] [expr {$cx + 92.6}] [expr {$cy + 1.0}]
via via1 [expr {$cx + 92.3}] [expr {$vddy + 0.5}] 0.4
set vddx [expr {$right - 1.5}]
rect m2 [expr {$vddx - 0.5}] [expr {$vddy + 0.1}] [expr {$vddx + 0.5}] [expr {$ay + 18.0}]
via via1 $vddx [expr {$vddy + 0.5}] 0.4
rect m2 [expr {$ax + 9.34}] [expr {$ay + 14.89}] [expr {$ax + 10.54}] [expr {$ay + 18.0}]
rect m2 [expr {$ax + 9.34}] [expr {$ay + 17.0}] [expr {$vddx + 0.5}] [expr {$ay + 18.0}]

# vaz: bias strip to the array's pin, and on metal4 to the right edge
set vazx [expr {$cx + 79.6}]
set vazy [expr {$by + 38.5}]
rect m3 [expr {$bx + 30.0}] [expr {$by + 35.5}] [expr {$vazx + 0.4}] [expr {$by + 36.1}]
rect m3 [expr {$vazx - 0.4}] [expr {$by + 35.5}] [expr {$vazx + 0.4}] [expr {$vazy + 0.4}]
stack $vazx $vazy {via2 via3} 0.5
rect m2 [expr {$vazx - 0.4}] [expr {$vazy - 0.3}] [expr {$vazx + 0.4}] [expr {$cy + 1.0}]
rect m4 $vazx [expr {$vazy - 0.4}] $right [expr {$vazy + 0.4}]

# az: array pin down to metal4 and to the right edge
set azx [expr {$cx + 88.05}]
set azy [expr {$by + 37.0}]
rect m2 [expr {$azx - 0.3}] [expr {$azy - 0.25}] [expr {$azx + 0.3}] [expr {$cy + 1.0}]
stack $azx $azy {via2 via3} 0.5
rect m4 $azx [expr {$azy - 0.3}] $right [expr {$azy + 0.3}]

# BAND LIMIT
# The load's row above the output wire, with vss on metal3 from the right riser and vdd on metal3 from
# the pair's top pin. The top plate drops on metal4 to the output wire.
rect m3 [expr {$vssx - 0.3}] [expr {$vssy - 0.45}] [expr {$vssx + 0.3}] [expr {$ly + 0.5}]
via via2 $vssx [expr {$vssy - 0.2}] 0.5
stack $vssx [expr {$ly + 0.25}] {via1 via2} 0.5

set bandx [expr {$right - 0.7}]
rect m2 [expr {$vddx - 0.5}] [expr {$ay + 17.0}] [expr {$bandx + 0.5}] [expr {$ay + 18.0}]
via via2 $bandx [expr {$ay + 17.5}] 0.5
rect m3 [expr {$bandx - 0.3}] [expr {$ay + 17.25}] [expr {$bandx + 0.3}] [expr {$ly + 5.0}]
stack $bandx [expr {$ly + 4.75}] {via1 via2} 0.5

rect m4 [expr {$lx + 1.0}] [expr {$vy - 0.3}] [expr {$lx + 2.0}] [expr {$ly + 6.6}]
stack [expr {$lx + 1.5}] $vy {via3 via2} 0.6

set bandy [expr {$vy + 1.3}]
rect m2 [expr {$lx + 9.8}] [expr {$bandy - 0.2}] [expr {$lx + 10.3}] [expr {$ly + 2.4}]
rect m2 [expr {$lx + 9.8}] [expr {$bandy - 0.2}] $right [expr {$bandy + 0.2}]

# LEFT EDGE
# col from the sink up to the array's C_pix buses, iref on metal2 across it, ramp straight in.
set colx 1.0
rect m3 $colx [expr {$by + 8.9}] [expr {$bx + 0.5}] [expr {$by + 9.5}]
rect m3 $colx [expr {$by + 8.9}] [expr {$colx + 0.6}] [expr {$cy + 104.5}]
via via2 [expr {$colx + 0.3}] [expr {$cy + 104.5}] 0.5
rect m2 [expr {$colx + 0.3}] [expr {$cy + 104.0}] [expr {$cx + 0.5}] [expr {$cy + 105.0}]
rect m3 [expr {$bx - 2.0}] [expr {$by + 14.585}] [expr {$bx + 0.5}] [expr {$by + 15.185}]
via via2 [expr {$bx - 1.5}] [expr {$by + 14.885}] 0.5
rect m2 0 [expr {$by + 14.635}] [expr {$bx - 1.5}] [expr {$by + 15.135}]
rect m3 0 [expr {$cy + 131.0}] [expr {$cx + 0.5}] [expr {$cy + 132.0}]

# PORTS
pin col m3 $colx [expr {$by + 20.0}] [expr {$colx + 0.6}] [expr {$by + 21.0}]
pin iref m2 0 [expr {$by + 14.635}] 1.0 [expr {$by + 15.135}]
pin ramp m3 0 [expr {$cy + 131.0}] 1.0 [expr {$cy + 132.0}]
pin vout m2 [expr {$right - 1.0}] [expr {$vy - 0.3}] $right [expr {$vy + 0.3}]
pin vaz m4 [expr {$right - 1.0}] [expr {$vazy - 0.4}] $right [expr {$vazy + 0.4}]
pin az m4 [expr {$right - 1.0}] [expr {$azy - 0.3}] $right [expr {$azy + 0.3}]
pin band m2 [expr {$right - 1.0}] [expr {$bandy - 0.2}] $right [expr {$bandy + 0.2}]
pin vdd m2 [expr {$vddx - 0.5}] [expr {$ay + 17.0}] [expr {$vddx + 0.5}] [expr {$ay + 18.0}]
pin vss m1 [expr {$vssx - 3.0}] 0.5 [expr {$vssx - 2.0}] 1.5

# PROBED NETS
pin g1 m4 [expr {$cx + 95.0}] [expr {$g1y - 0.5}] [expr {$cx + 96.0}] [expr {$g1y + 0.5}]
pin g2 m5 [expr {$g2x - 0.8}] [expr {$cy + 90.0}] [expr {$g2x + 0.8}] [expr {$cy + 91.0}]
pin tail m3 [expr {$ax + 9.64}] [expr {$ay - 5.0}] [expr {$ax + 10.24}] [expr {$ay - 4.0}]
rect m2 [expr {$bx + 78.95}] [expr {$by + 17.0}] [expr {$bx + 79.45}] [expr {$by + 17.6}]
pin vbn m2 [expr {$bx + 78.95}] [expr {$by + 17.0}] [expr {$bx + 79.45}] [expr {$by + 17.6}]
foreach {name y} {vcn 10.3 mid 13.09} {
    rect m3 [expr {$bx - 1.0}] [expr {$by + $y}] [expr {$bx + 0.5}] [expr {$by + $y + 0.6}]
    pin $name m3 [expr {$bx - 1.0}] [expr {$by + $y}] [expr {$bx - 0.2}] [expr {$by + $y + 0.6}]
}

select top cell
puts "core bbox [lmap v [box values] {expr {$v * 0.005}}] um"
gds write core.gds
quit -noprompt
