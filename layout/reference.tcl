# PAINT AND DEVICE COLUMNS
source [file join [file dirname [file normalize [info script]]] paint.tcl]

# REFERENCE
load reference -silent
box 0 0 0 0

# FLOORPLAN
# The az track and the vss rail at the bottom, the drivers and the switches over them in columns left
# of vout's run, and the hold's two units above. vout runs straight up the middle on metal2.
set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set azy 0.5
set vssy 1.5
set nedge 2.7
set pitch 1.25
set x0 1.5
set track0 [expr {$nedge + 1.68 + 0.39 + 0.27}]
set tracks {}
foreach net {az ref az_b tee az_d az_e} {
    dict set tracks $net [expr {$track0 + 0.42 * [dict size $tracks]}]
}
set pedge [expr {$track0 + 0.42 * 5 + 0.27 + 0.435 + 0.84}]
set vddy [expr {$pedge + 1.3}]

# DRIVERS AND SWITCHES
# The outer switch sits last, so that its vout side runs straight over to vout.
columns $x0 $pitch $nedge $pedge [expr {$vssy + 0.5}] [expr {$vddy - 0.5}] 0 $tracks [list \
    [list n [list $nfet XI1N 0.42 0.15 vss az az_b] p [list $pfet XI1P 0.84 0.15 vdd az az_b]] \
    [list n [list $nfet XI2N 0.42 0.15 vss az_b az_d] p [list $pfet XI2P 0.84 0.15 vdd az_b az_d]] \
    [list n [list $nfet XI3N 0.42 0.15 vss az_d az_e] p [list $pfet XI3P 0.84 0.15 vdd az_d az_e]] \
    [list n [list $lvt XD 0.42 0.15 ref az_b ref]] \
    [list n [list $lvt XS2 0.84 0.15 ref az_d tee]] \
    [list n [list $lvt XS1 1.68 0.15 tee az_d vout]]]

# XH stands right of the run, reached on metal1 from the ends of the tee and az_e tracks.
set hold_x 12.0
columns $hold_x $pitch $nedge $pedge [expr {$vssy + 0.5}] [expr {$vddy - 0.5}] 0 $tracks [list \
    [list n [list $nfet XH 0.42 0.15 tee az_e vdd]]]
foreach {net x} [list tee [expr {$hold_x - 0.415}] az_e $hold_x] {
    set y [dict get $tracks $net]
    rect m2 [expr {$x0 + 2 * $pitch}] [expr {$y - 0.13}] 8.76 [expr {$y + 0.13}]
    via via1 8.6 $y {0.32 0.26}
    rect m1 8.47 [expr {$y - 0.13}] $x [expr {$y + 0.13}]
}
rect m1 [expr {$hold_x + 0.3}] $nedge [expr {$hold_x + 0.53}] [expr {$vddy - 0.5}]

# RAILS
rail psubdiff psubdiffcont [expr {$vssy - 0.5}] [expr {$vssy + 0.5}] 1.2 18.8
set nwell_x1 [expr {$x0 - 0.7}]
set nwell_x2 [expr {$x0 + 2 * $pitch + 0.7}]
rect nwell $nwell_x1 [expr {$pedge - 1.4}] $nwell_x2 [expr {$vddy + 0.5}]
rail nsubdiff nsubdiffcont [expr {$vddy - 0.5}] [expr {$vddy + 0.5}] [expr {$nwell_x1 + 0.25}] [expr {$nwell_x2 - 0.25}]
rect m1 0 [expr {$azy - 0.2}] 20 [expr {$azy + 0.2}]

# vout from the outer switch to its run
set vout_y [expr {$nedge + 0.42}]
set switch_x [expr {$x0 + 5 * $pitch}]
rect m1 [expr {$switch_x + 0.105}] [expr {$vout_y - 0.15}] 10.16 [expr {$vout_y + 0.15}]
via via1 10.0 $vout_y {0.32 0.26}

# HOLD
# Two 16.1 x 30 um units, the top plates joined on metal4 and the bottom plates (vdd) on metal3.
# A top plate stays 1.5 um inside the strip's edge, behind the vss shield rails.
set unit_w 16.1
set unit_l 30
set cx 10.3
set unit_half [expr {$unit_w/2 + 0.93}]
set unit_y1 [expr {$vddy + 1.2}]
set unit_h [expr {$unit_l + 0.4}]
set gap 1.0
foreach name {XCS1 XCS2} k {0 1} {
    set y [expr {$unit_y1 + $k * ($unit_h + $gap)}]
    place sky130_fd_pr__cap_mim_m3_1 $name [expr {$cx - $unit_half}] $y w $unit_w l $unit_l
}
set unit_y2 [expr {$unit_y1 + $unit_h + $gap}]
set hold_top [expr {$unit_y2 + $unit_h}]
rect m3 [expr {$cx - $unit_half}] [expr {$unit_y1 + $unit_h}] [expr {$cx + $unit_half}] $unit_y2
rect m4 [expr {$cx - 1.0}] [expr {$unit_y1 + $unit_h - 1.0}] [expr {$cx + 1.0}] [expr {$unit_y2 + 1.0}]

# ref from its track up to the lower unit's top plate
set ref_x [expr {$x0 + 4 * $pitch - 0.415}]
set ref_y [dict get $tracks ref]
via via2 $ref_x $ref_y {0.38 0.28} {0.5 0.5}
via via3 $ref_x $ref_y {0.5 0.5} {0.6 0.6}
rect m4 [expr {$ref_x - 0.3}] [expr {$ref_y - 0.3}] [expr {$ref_x + 0.3}] [expr {$unit_y1 + 2.0}]

# SHIELD RAILS
# vss on metal4 along both long edges, tied to the vss rail at the bottom. Metal3 must keep 1.34 um
# from a MIM plate, so the bottom plates (vdd) stand in for a metal3 rail.
set top [expr {$hold_top + 3.0}]
foreach {x1 x2 stack_x} {0 1.3 1.1 19.6 20 18.9} {
    rect m4 $x1 0 $x2 $top
    stack $stack_x $vssy {via1 via2} {0.38 0.38}
    via via3 $stack_x $vssy {0.5 0.5} {0.4 0.4}
    rect m4 [expr {min($x1, $stack_x)}] [expr {$vssy - 0.2}] [expr {max($x2, $stack_x)}] [expr {$vssy + 0.2}]
}

# EDGE PINS
# vdd climbs on metal3 from its bottom pin to the rail and into the lower unit's bottom plate.
rect m2 2.8 0 3.2 [expr {$vssy + 0.16}]
via via1 3.0 $vssy {0.32 0.26}
rect m2 6.8 0 7.2 [dict get $tracks az]
rect m2 $x0 [expr {[dict get $tracks az] - 0.13}] 7.2 [expr {[dict get $tracks az] + 0.13}]
via via1 7.0 $azy {0.32 0.26}
rect m2 4.8 0 5.2 1.2
via via2 5.0 1.0 {0.38 0.38}
rect m3 4.8 1.0 5.2 [expr {$unit_y1 + 0.5}]
stack 5.0 $vddy {via1 via2} {0.38 0.38}
rect m2 9.8 0 10.2 $top

# top edge: vss from the left shield rail, vdd from the upper bottom plate, ref from its top plate
set pin_y [expr {$hold_top + 1.6}]
rect m4 0 [expr {$pin_y - 0.25}] 3.25 [expr {$pin_y + 0.25}]
rect m3 4.8 [expr {$hold_top - 0.5}] 5.2 [expr {$pin_y + 0.2}]
rect m4 12.6 [expr {$hold_top - 2.0}] 13.4 [expr {$pin_y + 0.2}]
foreach x {3.0 13.0} {
    via via3 $x $pin_y {0.5 0.5} {0.4 0.4}
}
foreach x {3.0 5.0 13.0} {
    via via2 $x $pin_y {0.38 0.38}
    rect m2 [expr {$x - 0.2}] [expr {$pin_y - 0.2}] [expr {$x + 0.2}] $top
}

# PORTS
foreach {net x} {vss 3.0 vdd 5.0 az 7.0 vout 10.0} {
    pin $net m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
foreach {net x} {vss 3.0 vdd 5.0 vout 10.0 ref 13.0} {
    pin $net m2 [expr {$x - 0.2}] [expr {$top - 1.0}] [expr {$x + 0.2}] $top
}
pin az m1 0 [expr {$azy - 0.2}] 20 [expr {$azy + 0.2}]
pin vss m1 0 [expr {$vssy - 0.5}] 20 [expr {$vssy + 0.5}]
pin vdd m1 0 [expr {$vddy - 0.5}] 20 [expr {$vddy + 0.5}]

select top cell
puts "reference bbox [lmap v [box values] {expr {$v * 0.005}}] um"
gds write reference.gds
quit -noprompt
