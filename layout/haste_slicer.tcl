units internal
snap internal
drc off

source [file join [file dirname [info script]] primitives.tcl]

# the drawn blocks, read from the gds that their own scripts wrote beside this one
proc fail {message} {
    puts stderr "layout: haste_slicer: $message"
    exit 1
}

proc schematic_ports {cell} {
    set path [file join [file dirname [info script]] .. cells $cell.spice]
    set in [open $path r]
    set ports ""
    while {[gets $in line] >= 0} {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} { set ports $rest }
    }
    close $in
    if {$ports eq ""} { fail "no subcircuit $cell in $path" }
    return [regexp -all -inline {\S+} $ports]
}

# outline and port places of each block in its own um, from its labels
proc read_block {cell} {
    if {![file exists $cell.gds]} { fail "no $cell.gds; the block's own script runs first" }
    gds read $cell.gds
    load $cell
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    set ::outline($cell) [list $x1 $y1 $x2 $y2]
    foreach port [schematic_ports $cell] {
        box values 0 0 0 0
        findlabel $port
        lassign [lmap value [box values] {expr {$value / 200.0}}] a b c d
        set x [expr {($a + $c) / 2.0}]
        set y [expr {($b + $d) / 2.0}]
        if {$x < $x1 || $x > $x2 || $y < $y1 || $y > $y2 || ($a == 0 && $c == 0 && $b == 0 && $d == 0)} {
            fail "$cell has no label $port"
        }
        set ::port_at($cell,$port) [list $x $y]
    }
    select clear
}

# block placed with its outline's lower left corner at x y, mirrored left to right and turned
# upside down if asked
proc place_block {cell instance x y {mirror 0} {flip 0}} {
    load haste_slicer
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell
    identify $instance
    if {$mirror} { sideways }
    if {$flip} { upsidedown }
    select clear
    set ::placed($instance) [list $cell $x $y $mirror $flip]
}

proc port_place {instance name} {
    lassign $::placed($instance) cell x0 y0 mirror flip
    lassign $::outline($cell) x1 y1 x2 y2
    lassign $::port_at($cell,$name) x y
    if {$mirror} { set x [expr {$x2 - $x + $x1}] }
    if {$flip} { set y [expr {$y2 - $y + $y1}] }
    return [list [expr {$x0 + $x - $x1}] [expr {$y0 + $y - $y1}]]
}

proc left {instance} { return [expr {[lindex $::placed($instance) 1]}] }
proc bottom {instance} { return [expr {[lindex $::placed($instance) 2]}] }
proc right {instance} {
    lassign $::outline([lindex $::placed($instance) 0]) x1 y1 x2 y2
    return [expr {[left $instance] + $x2 - $x1}]
}
proc top {instance} {
    lassign $::outline([lindex $::placed($instance) 0]) x1 y1 x2 y2
    return [expr {[bottom $instance] + $y2 - $y1}]
}

# fourth metal to fifth, for the supply straps
proc via4 {x y} {
    square m4 $x $y 0.59
    square via4 $x $y 0.59
    square m5 $x $y 0.8
}

foreach cell {rectifier bias threshold slicer shaper} { read_block $cell }
cellname create haste_slicer

# a place on the 0.01 um grid. a via centred half a grid step off it can come out 5 nm short
# after rounding, and then Magic writes it without its cut
proc snap {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# floorplan, in um: the rectifier turned upside down at the bottom left, with rfin at the left
# edge and its bias and supply rails facing the bias block above it; the slicer above the bias
# block, mirrored so that its pair faces the channel between it and the threshold and turned
# upside down so that its n-well with pbias faces the bias block; the shaper to its left, away
# from both inputs; the threshold on the right
place_block rectifier xrect 2 2 0 1
place_block bias xbias 8 67
set gap_levels [lmap step {0 0.8 1.6} { snap [expr {[top xbias] + 0.7 + $step}] }]
set slicer_y [snap [expr {[lindex $gap_levels end] + 1.4}]]
place_block slicer xslc 16 $slicer_y 1 1
set channel 73.0
place_block threshold xthr 81.0 2
set macro_right [expr {[right xthr] + 1.5}]

# the shaper's input level with the slicer's output pad
lassign $::outline(shaper) - shaper_bottom
set shaper_y [snap [expr {[lindex [port_place xslc out] 1] - ([lindex $::port_at(shaper,in) 1] - $shaper_bottom)}]]
place_block shaper xshp 2 $shaper_y 1

# the top edge leaves room over the slicer for the three range and gate lines that enter its
# tail row from above, and keeps the vdd strap clear of the slicer's vss finger
set strap 3.2
set finger 0.8
set top_levels [lmap step {0.6 1.4 2.2} { snap [expr {[top xslc] + $step}] }]
set slicer_vss_top [expr {[lindex [port_place xslc vss] 1] + $finger}]
set macro_top [snap [expr {ceil(10.0 * max($slicer_vss_top + 1.6 + $strap, [lindex $top_levels end] + 0.5)) / 10.0}]]
if {$macro_top < [top xthr] + 1.5} { set macro_top [snap [expr {[top xthr] + 1.5}]] }

# wire through corner points, every leg horizontal or vertical
proc wire {layer points {half 0.15}} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$y1 == $y2} {
            hline $layer $x1 $x2 $y1 $half
        } elseif {$x1 == $x2} {
            vline $layer $x1 $y1 $y2 $half
        } else {
            fail "wire leg $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
        }
    }
}

# vertical legs on fourth metal and horizontal ones on third, so that two such wires can cross
proc crossing_wire {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        wire [expr {$y1 == $y2 ? "m3" : "m4"}] [list $x1 $y1 $x2 $y2]
    }
    foreach {x y} [lrange $points 2 end-2] { via 3 $x $y }
}

load haste_slicer

# bias lines from the bias block down to the rectifier
lassign [port_place xrect nbias] x1 y1
lassign [port_place xbias nbias] x2 y2
wire m4 [list $x1 $y1 $x1 65.0 $x2 65.0 $x2 $y2]
lassign [port_place xbias prect] x1 y1
lassign [port_place xrect prect] x2 y2
wire m4 [list $x1 $y1 $x1 65.9 $x2 65.9 $x2 $y2]

# the slicer's pmos lines, up from the bias block into the slicer's n-well: pbias straight up,
# pcas round the slicer's pair side and in from the right below env's leg, because its pad
# lies beside the first-stage mirror, where from below it would pass over the out bus
lassign $gap_levels first_level second_level third_level
lassign [port_place xbias pslc] x1 y1
lassign [port_place xslc pbias] x2 y2
crossing_wire [list $x1 $y1 $x1 $first_level $x2 $first_level $x2 $y2]
set pcas_x [snap [expr {[right xslc] + 1.5}]]
lassign [port_place xbias pcas] x1 y1
lassign [port_place xslc pcas] x2 y2
crossing_wire [list $x1 $y1 $x1 $second_level $pcas_x $second_level $pcas_x $y2]
wire m4 [list $pcas_x $y2 $x2 $y2]

# tail gate line and range lines, up the slicer's left side and down into its tail row, which
# faces the top edge
lassign $top_levels first_top second_top third_top
foreach {from to level riser top_level} [list \
    nslc nbias $first_level 13.6 $first_top \
    lp lp $second_level 12.8 $third_top \
    lpb lpb $third_level 12.0 $second_top] {
    lassign [port_place xbias $from] x1 y1
    lassign [port_place xslc $to] x2 y2
    crossing_wire [list $x1 $y1 $x1 $level $riser $level $riser $top_level $x2 $top_level $x2 $y2]
}

# channel between the left blocks and the threshold, third-metal columns: lp and lpb, then
# env and thr between vss shields
set lp_x [expr {$channel + 0.5}]
set lpb_x [expr {$channel + 1.5}]
set shields [list [expr {$channel + 2.5}] [expr {$channel + 4.5}] [expr {$channel + 6.5}]]
set env_x [expr {$channel + 3.5}]
set thr_x [expr {$channel + 5.5}]

# range lines to the threshold, and lp down to its pin on the bottom edge. lpb leaves its pad
# downwards, to pass under the bias block's pcas pad
lassign [port_place xbias lp] x1 y1
lassign [port_place xthr lp] x2 y2
wire m4 [list $x1 $y1 $lp_x $y1]
via 3 $lp_x $y1
via 3 $lp_x $y2
wire m4 [list $lp_x $y2 $x2 $y2]
area m3 [expr {$lp_x - 0.15}] 0 [expr {$lp_x + 0.15}] $y1
lassign [port_place xbias lpb] x1 y1
lassign [port_place xthr lpb] x2 y2
set lpb_y [snap [expr {$y1 - 0.7}]]
wire m4 [list $x1 $y1 $x1 $lpb_y $lpb_x $lpb_y]
via 3 $lpb_x $lpb_y
wire m3 [list $lpb_x $lpb_y $lpb_x $y2]
via 3 $lpb_x $y2
wire m4 [list $lpb_x $y2 $x2 $y2]

# envelope from the rectifier to the threshold and the slicer's inp, which faces the channel, with
# a fourth-metal shield either side of the leg to inp
lassign [port_place xrect env] x1 y1
lassign [port_place xthr env] x2 y2
lassign [port_place xslc inp] x3 y3
wire m4 [list $x1 $y1 $env_x $y1]
foreach y [list $y1 $y2 $y3] { via 3 $env_x $y }
wire m3 [list $env_x [expr {min($y1, $y2, $y3)}] $env_x [expr {max($y1, $y2, $y3)}]]
wire m4 [list $env_x $y2 $x2 $y2]
wire m4 [list $env_x $y3 $x3 $y3]
set env_shields [list [snap [expr {$y3 - 1.0}]] [snap [expr {$y3 + 1.0}]]]

# threshold to the slicer's inn: up the channel above env's leg and in over the slicer's pair
# on the inn gate bus, which lies 2.84 um from the inn pad towards the tail row, then along the
# bus's own trunk onto the pad, between vss shields all the way. the first stage's mirror,
# output stage and hysteresis lie on the far side of the slicer, so no node that swings is
# near the route
lassign [port_place xthr thr] x1 y1
lassign [port_place xslc inn] inn_x inn_y
set descent [snap $inn_x]
set thr_y [snap [expr {$inn_y + 2.84}]]
if {$thr_y - 1.0 <= [lindex $env_shields 1] + 0.5} { fail "thr's leg at $thr_y um is not clear above env's leg" }
wire m4 [list $x1 $y1 $thr_x $y1]
via 3 $thr_x $y1
wire m3 [list $thr_x $y1 $thr_x $thr_y]
via 3 $thr_x $thr_y
wire m4 [list $thr_x $thr_y $descent $thr_y $descent $inn_y]

# slicer output to the shaper on third metal, under the lines up the slicer's side, then dout
# to the left edge
lassign [port_place xslc out] x1 y1
lassign [port_place xshp in] x2 y2
if {abs($y2 - $y1) > 0.01} { fail "the shaper's input at $y2 um is not level with the slicer's output at $y1 um" }
wire m3 [list $x1 $y1 $x2 $y1]
via 3 $x2 $y1
lassign [port_place xshp dout] x1 y1
area m4 0 [expr {$y1 - 0.15}] $x1 [expr {$y1 + 0.15}]

# reference current from the left edge
lassign [port_place xbias iref] x1 y1
area m4 0 [expr {$y1 - 0.15}] $x1 [expr {$y1 + 0.15}]

# carrier input on the rectifier's third-metal plates, from the left edge
lassign [port_place xrect rfin] x1 y1
area m3 0 [expr {$y1 - 0.3}] $x1 [expr {$y1 + 0.3}]

# supplies: a vss strap on fifth metal along the bottom edge and a vdd strap along the top, with
# fingers from each to the blocks' pads, so that no two supply wires cross
area m5 0 0 $macro_right $strap
area m5 0 [expr {$macro_top - $strap}] $macro_right $macro_top
proc supply_finger {net x y} {
    via4 $x $y
    if {$net eq "vss"} {
        area m5 [expr {$x - $::finger}] 0 [expr {$x + $::finger}] [expr {$y + $::finger}]
    } else {
        area m5 [expr {$x - $::finger}] [expr {$y - $::finger}] [expr {$x + $::finger}] $::macro_top
    }
}
foreach instance {xrect xbias xslc xshp xthr} {
    foreach net {vdd vss} { supply_finger $net {*}[port_place $instance $net] }
}

# shields from the threshold's vss pad up the channel, joined to that pad on fourth metal: the
# first beside env up to the leg to inp, the other two beside thr up to its leg. a via into the
# bottom strap would cut the strap's LEF pin short at the via, since Magic writes a pin as the one
# rectangle of its layer around the label
lassign [port_place xthr vss] tie_x tie_y
if {$tie_y > [lindex [port_place xthr env] 1] - 1.0} { fail "the threshold's vss pad is not below the envelope's column" }
lassign $shields env_shield middle_shield outer_shield
lassign $env_shields below_env above_env
set below_thr [expr {$thr_y - 1.0}]
set above_thr [expr {$thr_y + 1.0}]
foreach {x top} [list $env_shield $above_env $middle_shield $below_thr $outer_shield $above_thr] {
    wire m3 [list $x $tie_y $x $top] 0.2
    via 3 $x $tie_y
}
wire m4 [list $env_shield $tie_y $tie_x $tie_y]

# shields beside env's leg to inp, from the channel to the slicer's edge
foreach y $env_shields {
    wire m4 [list [expr {[right xslc] + 0.5}] $y $env_shield $y]
    via 3 $env_shield $y
}

# shields beside thr's leg over the pair and down either side of the trunk, short of the pad
set shield_end [snap [expr {$inn_y - 1.0}]]
wire m4 [list $middle_shield $below_thr [expr {$descent + 1.0}] $below_thr [expr {$descent + 1.0}] $shield_end]
wire m4 [list $outer_shield $above_thr [expr {$descent - 1.0}] $above_thr [expr {$descent - 1.0}] $shield_end]
via 3 $middle_shield $below_thr
via 3 $outer_shield $above_thr

# pins on the boundary, with the direction and use of each. the gds keeps only the label
# text, so the classes also go into haste_slicer.ports, which write_lef.tcl applies
proc macro_pin {name layer x y class use} {
    pin $name $layer $x $y
    port make
    port class $class
    port use $use
    puts "haste_slicer: pin $name on $layer at $x $y, $class $use"
}
macro_pin vdd m5 [expr {$macro_right / 2.0}] [expr {$macro_top - $strap / 2.0}] bidirectional power
macro_pin vss m5 [expr {$macro_right / 2.0}] [expr {$strap / 2.0}] bidirectional ground
macro_pin rfin m3 0.3 [lindex [port_place xrect rfin] 1] input analog
macro_pin iref m4 0.3 [lindex [port_place xbias iref] 1] input analog
macro_pin lp m3 $lp_x 0.3 input signal
macro_pin dout m4 0.3 [lindex [port_place xshp dout] 1] output signal

file delete -force haste_slicer.ports
set ports [open haste_slicer.ports w]
foreach name {vdd vss rfin iref lp dout} {
    puts $ports [list $name [port $name class] [port $name use]]
}
close $ports

lassign [cell_size] width height
puts "haste_slicer: $width by $height um"
gds write haste_slicer.gds
quit -noprompt
