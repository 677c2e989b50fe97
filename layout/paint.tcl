# PAINT
# Coordinates are in um, x across the strip (0 to 20) and y along the column.
proc rect {layers x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    foreach layer $layers {paint $layer}
}

# Contact of one cut layer at (x, y), with pads {w h} on the metal below and the metal above
proc via {cut x y below {above {}}} {
    if {$above eq ""} {set above $below}
    foreach metal [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut] pad [list $below $above] {
        lassign $pad w h
        if {$h eq ""} {set h $w}
        rect $metal [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
    }
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $cut]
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

# Rail of metal1 across the strip over a tap strip of the given diffusion
proc rail {diff contact y1 y2 x1 x2} {
    set y [expr {($y1 + $y2)/2}]
    rect m1 0 $y1 20 $y2
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.15}] [expr {$x2 - 0.12}] [expr {$y + 0.15}]
    rect [list $contact mcon] [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# COLUMNS
# A column holds an nfet and a pfet, {type name w l left gate right} each or {} for none. Each row's
# diffusions start at its edge (nedge, pedge) and grow toward the channel between the rows, up for the
# nfets unless flip is set. A terminal on its row's rail (vss, vdd) runs to it; any other runs on metal1
# into the channel to its net's metal2 track, whose centre tracks gives. reach adds x ends to tracks.
proc columns {x0 pitch nedge pedge nrail prail flip tracks cols {reach {}}} {
    set s [expr {$flip ? -1 : 1}]
    set ends $reach
    set index 0
    foreach column $cols {
        set x [expr {$x0 + $index * $pitch}]
        foreach {kind spec} $column {
            if {$spec eq {}} continue
            lassign $spec type name w l left gate right
            set dw [expr {$l + 0.58}]
            if {$kind eq "n"} {
                set edge $nedge; set dir $s; set rail $nrail; set railnet vss; set pad0 0.16
                if {$dir > 0} {
                    place $type $name [expr {$x - $dw/2}] [expr {$edge - 0.13}] w $w l $l nf 1 guard 0 topc 1 botc 0
                } else {
                    place $type $name [expr {$x - $dw/2}] [expr {$edge - $w - 0.44}] w $w l $l nf 1 guard 0 topc 0 botc 1
                }
            } else {
                set edge $pedge; set dir [expr {-$s}]; set rail $prail; set railnet vdd; set pad0 0.205
                if {$dir > 0} {
                    place $type $name [expr {$x - $dw/2 - 0.18}] [expr {$edge - 0.31}] w $w l $l nf 1 guard 0 topc 1 botc 0
                } else {
                    place $type $name [expr {$x - $dw/2 - 0.18}] [expr {$edge - $w - 0.5}] w $w l $l nf 1 guard 0 topc 0 botc 1
                }
            }
            set inner [expr {$edge + $dir * $w}]
            set contact [expr {$l/2 + 0.145}]
            foreach side {-1 0 1} net [list $left $gate $right] {
                if {$net eq $railnet} {
                    set cx [expr {$x + $side * $contact}]
                    rect m1 [expr {$cx - 0.115}] [expr {min($edge, $rail)}] [expr {$cx + 0.115}] [expr {max($edge, $rail)}]
                    continue
                }
                if {![dict exists $tracks $net]} continue
                set ty [dict get $tracks $net]
                set end [expr {$ty + $dir * 0.16}]
                if {$side == 0} {
                    set cx $x
                    set from [expr {$inner + $dir * $pad0}]
                    set half 0.145
                } else {
                    set cx [expr {$x + $side * 0.415}]
                    set from $edge
                    set half 0.13
                }
                set lo [expr {min($from, $end)}]
                set hi [expr {max($from, $end)}]
                rect m1 [expr {$cx - $half}] $lo [expr {$cx + $half}] $hi
                via via1 $cx $ty {0.26 0.26} {0.32 0.26}
                dict lappend ends $net $cx

                # An nfet and a pfet stub in one place must not meet.
                set key "$index,$side"
                if {[info exists stub($key)]} {
                    lassign $stub($key) other olo ohi
                    if {$other ne $net && $lo < $ohi + 0.14 && $olo < $hi + 0.14} {
                        error "column $index: $other and $net stubs meet"
                    }
                }
                set stub($key) [list $net $lo $hi]
            }
        }
        incr index
    }
    dict for {net xs} $ends {
        set ty [dict get $tracks $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$ty - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$ty + 0.13}]
    }
}
