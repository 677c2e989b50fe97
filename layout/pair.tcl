# PAINT
# Coordinates are in um.
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer ne ""} {paint $layer}
}

# STRIP
# Read in a session of its own, because a second GDS write of cells that Magic read from GDS drops the
# high-resistance poly implant of the kit's resistors.
gds read channel.gds
set unit [cif scale out]
load channel
select top cell
lassign [lmap value [box values] {expr {$value * $unit}}] - - width length
select area label
set names [setlabel text]
set boxes [setlabel box]
set layers [setlabel layer]
if {[llength $names] != 2 * [llength $layers]} {error "labels of channel: unexpected listing"}
select clear

# PAIR
# Two strips abutted, the second at x = width. The shared nets' tracks meet at the join and keep the
# left strip's labels. Each column's own pins and probed nets take the side in their names.
set shared {vdd vss ramp clk az band en}
set own {col iref dec}
load pair -silent
foreach side {left right} dx [list 0 $width] {
    rect {} $dx 0 $dx 0
    getcell channel child 0 0
    foreach layer $layers {name -} $names {box -} $boxes {
        lassign [lmap value $box {expr {$value * $unit}}] x1 y1 x2 y2
        if {$name in $shared && $side eq "right"} continue
        if {$name in $own} {
            set label ${name}_$side
        } elseif {$name in $shared} {
            set label $name
        } else {
            set label x${side}_$name
        }
        rect $layer [expr {$dx + $x1}] $y1 [expr {$dx + $x2}] $y2
        label $label c $layer
        if {$name in $own || $name in $shared} {port make}
    }
}

puts [format "pair %.2f by %.2f um, %.1f um2" [expr {2 * $width}] $length [expr {2 * $width * $length}]]
gds write pair.gds
quit -noprompt
