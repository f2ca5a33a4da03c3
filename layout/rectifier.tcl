units internal
snap internal
drc off

source [file join [file dirname [info script]] primitives.tcl]

# first metal and contacts on some sides of a tap ring
proc ring_sides {x1 y1 x2 y2 sides} {
    foreach side $sides {
        switch $side {
            bottom { set segment [list $x1 $y1 $x2 $y1] }
            top { set segment [list $x1 $y2 $x2 $y2] }
            left { set segment [list $x1 $y1 $x1 $y2] }
            right { set segment [list $x2 $y1 $x2 $y2] }
        }
        lassign $segment a1 b1 a2 b2
        area m1 [expr {$a1 - 0.175}] [expr {$b1 - 0.175}] [expr {$a2 + 0.175}] [expr {$b2 + 0.175}]
        if {$b1 == $b2} {
            area mcon [expr {$a1 + 0.4}] [expr {$b1 - 0.085}] [expr {$a2 - 0.4}] [expr {$b1 + 0.085}]
        } else {
            area mcon [expr {$a1 - 0.085}] [expr {$b1 + 0.4}] [expr {$a1 + 0.085}] [expr {$b2 - 0.4}]
        }
    }
}

# single tap contact
proc tap {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.2
}

# matched row of turned 2/4 units
# neighbouring units share a gate head, the dummies keep their own; drains go up to a
# second-metal bus, sources and dummies down to the ring on y = 0
proc unit_row {type names dummies x0 y pitch break bus} {
    set head [expr {$pitch / 2.0}]
    set xs {}
    set x [expr {$x0 + $break}]
    foreach name $names {
        place $type $name $x $y {w 2 l 4 guard 0} rotate
        area m1 [expr {$x - 0.15}] [expr {$y + 2.03}] [expr {$x + 0.15}] $bus
        via 1 $x $bus
        area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y - 2.03}]
        lappend xs $x
        set x [expr {$x + $pitch}]
    }
    set last [lindex $xs end]
    foreach name $dummies x [list $x0 [expr {$last + $break}]] side {-1 1} {
        place $type $name $x $y {w 2 l 4 guard 0} rotate
        area m1 [expr {$x + $side * 0.9}] [expr {$y - 2.26}] [expr {$x + $side * ($head + 0.16)}] [expr {$y + 2.26}]
        area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$y - 2.03}]
    }
    hline m2 [lindex $xs 0] $last $bus 0.14
    return $xs
}

# fingered device in an isolated p-well, its guard ring the body
# fingers stay 7 um wide or more, in the model bin at l = 0.15 that the schematic's 32 and
# 16 um devices fall in; 4 um fingers simulate in another bin and moved env by 15 mV.
# the generator alternates the gate heads between the finger ends, so both rows are
# joined on the left. sources are the even strips, and the body is tied to the last one
set finger 8.0
proc isolated_device {name fingers x y} {
    global finger
    place nfet_01v8 $name $x $y [list w $finger l 0.15 nf $fingers]
    set first [expr {$x - $fingers * 0.24}]
    set last [expr {$x + $fingers * 0.24}]
    set link [expr {$first - 0.42}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$first + $strip * 0.48}]
        via 1 $sx [expr {$y + ($strip % 2 ? 0.7 : -0.7)}]
    }
    area m2 [expr {$first - 0.18}] [expr {$y - 0.84}] [expr {$last + 0.18}] [expr {$y - 0.56}]
    area m2 [expr {$first + 0.3}] [expr {$y + 0.56}] [expr {$last - 0.3}] [expr {$y + 0.84}]
    set head [expr {$finger / 2.0 + 0.275}]
    foreach side {1 -1} {
        set head_y [expr {$y + $side * $head}]
        area m1 [expr {$link - 0.085}] [expr {$head_y - 0.115}] [expr {$last - 0.335}] [expr {$head_y + 0.115}]
    }
    area m1 [expr {$link - 0.085}] [expr {$y - $head - 0.115}] [expr {$link + 0.085}] [expr {$y + $head + 0.115}]
    area m1 [expr {$last - 0.115}] [expr {$y - 0.3}] [expr {$last + 0.72}] [expr {$y + 0.3}]
    square mcon [expr {$last + 0.57}] $y 0.085
    return [list $first $last]
}

# segment's lower pad down to level
proc pad_down {x y length level} {
    set bottom [expr {$y - $length / 2.0 - 2.05}]
    area m1 [expr {$x - 0.125}] [expr {$level - 0.2}] [expr {$x + 0.125}] [expr {$bottom + 0.01}]
}

# via stack from first metal
proc stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y
    }
    if {$top >= 3} { square m3 $x $y 0.25 }
}

cellname create rectifier_build
load rectifier_build

# floorplan, in um
set plate_bottom 16.7
set left_edge -0.175
set device_y 5.2
set bus_y 8.2
set ring_top 9.6
set rail_y -1.5
set well_top 12.9
set env_track 13.7
set rs_track 14.25
set vb_track 14.95
set gate_run 15.65

# input array
# the left column is mirrored so that both top plates face the gap and join there on
# fourth metal; the bottom plates, on rfin, join across the gap on third metal
set input_unit 20.0
set input_pitch [expr {$input_unit + 3.06}]
set input_x [expr {$left_edge + $input_pitch / 2.0 + $input_unit / 2.0 + 0.93}]
set input_height [expr {2 * ($input_unit + 0.4) + 1.2}]
set input_y [expr {$plate_bottom + $input_height / 2.0}]
set input_left [expr {$input_x - $input_pitch / 2.0}]
set input_right [expr {$input_x + $input_pitch / 2.0}]
place cap_mim_m3_1 xc_in_a $input_left $input_y [list w $input_unit l $input_unit ny 2] sideways
place cap_mim_m3_1 xc_in_b $input_right $input_y [list w $input_unit l $input_unit ny 2]
area m3 [expr {$input_x - 0.6}] $plate_bottom [expr {$input_x + 0.6}] [expr {$plate_bottom + $input_height}]
area m4 [expr {$input_x - 0.995}] [expr {$plate_bottom + 0.2}] [expr {$input_x + 0.995}] [expr {$plate_bottom + $input_height - 0.2}]
set input_edge [expr {$input_right + $input_unit / 2.0 + 0.93}]

# hold column, its vss side towards the input array
set hold_unit 20.47
set hold_height [expr {2 * ($hold_unit + 0.4) + 1.2}]
set hold_left [expr {$input_edge + 1.5}]
set hold_x [expr {$hold_left + $hold_unit / 2.0 + 0.93}]
set hold_y [expr {$plate_bottom + $hold_height / 2.0}]
place cap_mim_m3_1 xc_hold $hold_x $hold_y [list w $hold_unit l $hold_unit ny 2] sideways
set right_edge [expr {$hold_x + $hold_unit / 2.0 + 0.93}]

# resistor rows under the hold plates
set gate_length 33.3
set drop_length 36.25
set gate_row_x [expr {$hold_left + 0.235 + 6.22}]
set drop_row_x [expr {$gate_row_x + 6.22 + 1.6 + 2.9}]
set gate_row_y [expr {$plate_bottom + 0.2 + $gate_length / 2.0 + 2.91}]
set drop_row_y [expr {$plate_bottom + 0.2 + $drop_length / 2.0 + 2.91}]
set gate_xs [resistor_row xr_gate $gate_row_x $gate_row_y $gate_length 12]
set drop_xs [resistor_row xr_drop $drop_row_x $drop_row_y $drop_length 4]
set gate_end [lindex $gate_xs 1]
set vb_end [lindex $gate_xs 12]
set rs_end [lindex $drop_xs 1]
set rd_end [lindex $drop_xs 4]

# sink row
set sink_xs [unit_row nfet_01v8 {xn_snk1 xn_snk2 xn_snk3 xn_snk4} {xn_sd1 xn_sd2} 2.1 $device_y 2.55 3.18 $bus_y]
set sink_right [expr {[lindex $sink_xs end] + 3.18 + 2.1}]
substrate_ring 0 0 $sink_right $ring_top
set nbias_x [expr {([lindex $sink_xs 1] + [lindex $sink_xs 2]) / 2.0}]

# replica source row
set pmos_left [expr {$sink_right + 1.4}]
set pmos_xs [unit_row pfet_01v8 {xp_src1 xp_src2} {xp_sd1 xp_sd2} [expr {$pmos_left + 2.1}] $device_y 2.64 3.27 $bus_y]
set pmos_right [expr {[lindex $pmos_xs end] + 3.27 + 2.1}]
well_ring $pmos_left 0 $pmos_right $ring_top
set prect_x [expr {([lindex $pmos_xs 0] + [lindex $pmos_xs 1]) / 2.0}]

# deep n-well with the replica's and the follower's p-wells
# the ring has no first metal on its top side, where the gate line crosses
set follower_x [expr {$gate_end + 0.24}]
set well_left [expr {$follower_x - 7.545}]
set well_right [expr {$well_left + 10.74}]
set replica_x [expr {$well_left + 2.715}]
box [grid [expr {$well_left + 0.03}]]um 0.03um [grid [expr {$well_right - 0.03}]]um [grid [expr {$well_top - 0.03}]]um
sky130::deep_nwell_draw
area nwell [expr {$well_left + 4.39}] 0.5 [expr {$well_left + 5.39}] [expr {$well_top - 0.5}]
ring_sides $well_left 0 $well_right $well_top {bottom left right}
set well_y [expr {$well_top / 2.0}]
set gate_bar [expr {$well_y + $finger / 2.0 + 0.275}]
lassign [isolated_device xn_rep 2 $replica_x $well_y] replica_first replica_last
lassign [isolated_device xn_fol 4 $follower_x $well_y] follower_first follower_last

# replica
set vb_x [expr {$replica_x + 0.24}]
via 1 $vb_x $gate_bar
area m2 [expr {$replica_last - 0.3}] [expr {$well_y + 0.56}] [expr {$vb_x + 0.07}] [expr {$well_y + 0.84}]
vline m2 $vb_x [expr {$well_y + 0.7}] $gate_bar 0.14
set rs_x [expr {$replica_first - 0.9}]
hline m2 $rs_x $replica_first [expr {$well_y - 0.7}] 0.14
via 2 $rs_x [expr {$well_y - 0.7}]
vline m3 $rs_x [expr {$well_y - 0.7}] $rs_track 0.15

# follower
hline m2 [expr {$follower_last - 0.3}] $well_right [expr {$well_y + 0.7}] 0.14
via 1 $well_right [expr {$well_y + 0.7}]
set env_x [expr {$follower_first - 0.9}]
hline m2 $env_x $follower_first [expr {$well_y - 0.7}] 0.14
vline m2 $env_x [expr {$well_y - 0.7}] $env_track 0.14

# replica diode
set diode_x [expr {$rd_end - 1.145}]
set diode_y 4.8
place nfet_01v8 xn_dio $diode_x $diode_y {w 4 l 2}
area m1 [expr {$diode_x + 0.8}] [expr {$diode_y + 1.8}] [expr {$diode_x + 1.26}] [expr {$diode_y + 2.39}]
square mcon [expr {$diode_x - 1.715}] $diode_y 0.085
area m1 [expr {$diode_x - 1.26}] [expr {$diode_y - 0.3}] [expr {$diode_x - 1.915}] [expr {$diode_y + 0.3}]
pad_down $rd_end $drop_row_y $drop_length [expr {$diode_y + 2.3}]

# decoupling plates over the rows they feed
# the step from a top plate down to its gate head sits below the ring, because third
# metal that is not the plate's own must keep 1.34 um from it (capm.11)
set decap_y 6.4
foreach {name x} [list xc_dn $nbias_x xc_dp $prect_x] {
    set centre [expr {$x + 0.73}]
    place cap_mim_m3_1 $name $centre $decap_y {w 10 l 10}
    area m4 [expr {$x - 0.2}] [expr {$rail_y - 0.4}] [expr {$x + 0.2}] [expr {$decap_y - 4.6}]
    via 3 $x -0.25
    via 2 $x -0.25
    square m3 $x -0.25 0.25
    vline m2 $x -0.25 [expr {$device_y - 1.5}] 0.14
    via 1 $x [expr {$device_y - 1.5}]
    set tie [expr {$centre + 5.67}]
    via 2 $tie $ring_top
    via 1 $tie $ring_top
}

# vb
set vb_up [expr {$well_left - 1.9}]
hline m2 [lindex $pmos_xs 0] $vb_x $bus_y 0.14
via 2 $vb_up $bus_y
vline m3 $vb_up $bus_y $vb_track 0.15
hline m3 $vb_up $vb_end $vb_track 0.15
pad_down $vb_end $gate_row_y $gate_length $vb_track
stack $vb_end $vb_track 3

# rs
hline m3 $rs_x $rs_end $rs_track 0.15
pad_down $rs_end $drop_row_y $drop_length $rs_track
stack $rs_end $rs_track 3

# env
set sink_up [expr {$sink_right - 1.6}]
hline m2 [lindex $sink_xs 0] $sink_up $bus_y 0.14
vline m2 $sink_up $bus_y $env_track 0.14
hline m2 $sink_up $right_edge $env_track 0.15
set env_tab [expr {$right_edge - 1.2}]
area m4 [expr {$env_tab - 0.3}] [expr {$env_track - 0.3}] [expr {$env_tab + 0.3}] [expr {$plate_bottom + 0.6}]
via 3 $env_tab $env_track
via 2 $env_tab $env_track
square m3 $env_tab $env_track 0.25

# gate
set gate_tab [expr {$input_right + 8.5}]
area m4 [expr {$gate_tab - 0.2}] [expr {$gate_run - 0.15}] [expr {$gate_tab + 0.2}] [expr {$plate_bottom + 0.6}]
hline m4 $gate_tab $gate_end $gate_run 0.15
vline m4 $gate_end $gate_bar $gate_run 0.15
stack $gate_end $gate_bar 4
pad_down $gate_end $gate_row_y $gate_length [expr {$gate_bar + 0.2}]

# vss
# the hold plates reach the resistor rings through a stack at their contact strip, since
# no via2 may stand under the mim area (capm.8)
set gate_ring_left [expr {$gate_row_x - 6.135}]
set drop_ring_right [expr {$drop_row_x + 2.815}]
set ring_bottom [expr {$plate_bottom + 0.465}]
tap $gate_ring_left [expr {$ring_bottom + 0.6}]
stack $gate_ring_left [expr {$ring_bottom + 0.6}] 3
area locali [expr {$gate_row_x + 6.05}] [expr {$ring_bottom - 0.085}] [expr {$drop_row_x - 2.73}] [expr {$ring_bottom + 0.085}]
tap $drop_ring_right [expr {$ring_bottom + 0.6}]
vline m1 $drop_ring_right $rail_y [expr {$ring_bottom + 0.6}] 0.15
area m1 [expr {$diode_x + 1.5}] [expr {$diode_y - 0.2}] $drop_ring_right [expr {$diode_y + 0.2}]
square mcon [expr {$diode_x + 1.715}] $diode_y 0.085

# supply rails
area m1 $left_edge [expr {$rail_y - 0.4}] $right_edge [expr {$rail_y + 0.4}]
area m2 $left_edge [expr {$rail_y - 0.4}] $right_edge [expr {$rail_y + 0.4}]
foreach x [list 1.0 [expr {$sink_right - 1.0}]] {
    area m1 [expr {$x - 0.3}] $rail_y [expr {$x + 0.3}] 0
}
foreach x [list [expr {$pmos_left + 1.0}] [expr {$pmos_right - 1.0}] [expr {$well_left + 1.0}] [expr {$well_right - 1.0}]] {
    via 1 $x 0
    vline m2 $x $rail_y 0 0.14
}

# ports, in the order of the schematic
pin rfin m3 [expr {$left_edge + 0.6}] [expr {$plate_bottom + 5.0}] 1
# env's pad stands just outside the plates' edge, clear of their third and fourth metal
hline m2 [expr {$right_edge - 0.6}] [expr {$right_edge + 0.9}] $env_track 0.15
terminal env 2 [expr {$right_edge + 0.9}] $env_track 2
pin nbias m4 $nbias_x [expr {$rail_y - 0.2}] 3
pin prect m4 $prect_x [expr {$rail_y - 0.2}] 4
terminal vdd 2 [expr {$well_right + 2.0}] $rail_y 5

# the two rails lie one over the other, so vss leaves on a first-metal tab below them
set tab_x [expr {$well_right + 6.0}]
area m1 [expr {$tab_x - 0.3}] [expr {$rail_y - 2.0}] [expr {$tab_x + 0.3}] $rail_y
terminal vss 1 $tab_x [expr {$rail_y - 1.55}] 6

lassign [cell_size] width height
puts "rectifier: $width by $height um"

select top cell
flatten rectifier
load rectifier
gds write rectifier.gds
quit -noprompt
