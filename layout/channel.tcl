# PAINT
# Coordinates are in um.
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer ne ""} {paint $layer}
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Contact of one cut layer at (x, y) with square pads on the metals below and above it
proc via {cut x y pad} {
    foreach metal [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut] {
        rect $metal [expr {$x - $pad/2.0}] [expr {$y - $pad/2.0}] [expr {$x + $pad/2.0}] [expr {$y + $pad/2.0}]
    }
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $cut]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A probed net: labelled, but no port, so that the abstract keeps to the schematic's pins
proc probe {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# LEAVES
# Subcells of two leaves may share a name, so Magic renames the later one rather than replace the first.
gds unique true
foreach leaf {core reference latch} {
    gds read $leaf.gds
}
set unit [cif scale out]
set width 20.0
set gap 1.0

proc bounds {cell} {
    load $cell
    select top cell
    lmap value [box values] {expr {$value * $::unit}}
}

# Every label of a cell as {name layer x1 y1 x2 y2}. Magic lists each selected label's text and box twice.
proc labels {cell} {
    load $cell
    select top cell
    select area label
    set names [setlabel text]
    set boxes [setlabel box]
    set layers [setlabel layer]
    if {[llength $names] != 2 * [llength $layers]} {error "labels of $cell: unexpected listing"}
    set result {}
    foreach layer $layers {name -} $names {box -} $boxes {
        lappend result $name $layer {*}[lmap value $box {expr {$value * $::unit}}]
    }
    select clear
    return $result
}

# The label of net in cell on one of layers, shifted by dy. A crossing track is preferred where one of its
# labels reaches a long edge.
proc find {cell net layers dy} {
    set found {}
    foreach {name layer x1 y1 x2 y2} [labels $cell] {
        if {$name ne $net || $layer ni $layers} continue
        set spot [list $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
        if {$x1 < 0.001 || $x2 > $::width - 0.001} {return $spot}
        if {$found eq ""} {set found $spot}
    }
    if {$found eq ""} {error "$cell has no label $net on [join $layers { or }]"}
    return $found
}

# STACK
# Core at the pixel edge, then the reference and the latch, each placed by its own lower edge.
load channel -silent
set y 0.0
foreach leaf {core reference latch} {
    lassign [bounds $leaf] x1 y1 x2 y2
    if {$x1 < -0.001 || $x2 > $width + 0.001} {error "$leaf spans x $x1 to $x2, wider than the strip"}
    load channel
    rect {} 0 [expr {$y - $y1}] 0 [expr {$y - $y1}]
    getcell $leaf child 0 0
    set bottom($leaf) $y
    set top($leaf) [expr {$y + $y2 - $y1}]
    set shift($leaf) [expr {$y - $y1}]
    set y [expr {$top($leaf) + $gap}]
}
set length $top(latch)

# JOINS
# Straight metal2 jumpers between facing edge pins, overlapping each stub by 0.5 um.
foreach {lower upper nets} {
    core reference {3.0 5.0 7.0 10.0}
    reference latch {3.0 5.0 10.0 13.0}
} {
    foreach x $nets {
        rect m2 [expr {$x - 0.2}] [expr {$top($lower) - 0.5}] [expr {$x + 0.2}] [expr {$bottom($upper) + 0.5}]
    }
}

# PORTS
# col and iref at the pixel edge, dec at the far edge, the shared nets on their crossing tracks.
set metals {metal1 metal2 metal3 metal4 metal5}
set ports {}
foreach {leaf nets} {core {vdd vss ramp az band} latch {clk en}} {
    foreach net $nets {
        lappend ports $net [find $leaf $net {metal1 metal3} $shift($leaf)]
    }
}

# PROBED NETS
# Named as the flat netlist names them (x1/n as x1_n), so that a bench reaches them under a layout fault too.
set probes {}
foreach {leaf nets} {core {g1 g2 vbn vcn mid tail} latch {gate_p gate_n}} {
    foreach net $nets {
        lappend probes x${leaf}_$net [find $leaf $net $metals $shift($leaf)]
    }
}
foreach {leaf net} {core vout core vaz reference ref} {
    lappend probes $net [find $leaf $net $metals $shift($leaf)]
}

load channel
foreach {net x} {col 10.0 iref 16.0} {
    pin $net m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
pin dec m2 9.8 [expr {$length - 1.0}] 10.2 $length
foreach {net spot} $ports {
    pin $net {*}$spot
}
foreach {net spot} $probes {
    probe $net {*}$spot
}

# OUTPUT
load channel
puts [format "channel %.2f by %.2f um, %.1f um2" $width $length [expr {$width * $length}]]
gds write channel.gds
lef write channel.lef
quit -noprompt
