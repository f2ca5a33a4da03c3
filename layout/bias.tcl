units internal
snap internal
drc off

source [file join [file dirname [info script]] primitives.tcl]

# mirror row of 2/4 units turned by 90 degrees, so that the gate heads face along the
# row; neighbours on one gate line share a head, other neighbours stand a break apart.
# units are {name gate}, and the centre of each unit is returned by name
proc unit_row {type x0 y units} {
    if {$type eq "nfet_01v8"} {
        set share 2.55
    } else {
        set share 2.64
    }
    set x [expr {$x0 - 3.18}]
    set previous ""
    set centres {}
    foreach unit $units {
        lassign $unit name gate
        set x [expr {$x + ($gate eq $previous ? $share : 3.18)}]
        set previous $gate
        place $type $name $x $y {w 2 l 4 guard 0} rotate
        dict set centres $name $x
    }
    return $centres
}

# a turned row of nx res_high_po segments of $segment um at (x, y), strips 0.83 um apart: the
# inner ones in series, linked right, left, right and so on, and the two outer ones dummies
# tied to the rings at bottom and top; returns the heads' edges and the strips' centres
proc turned_row {name x y nx bottom top} {
    global segment head_inner head_outer
    place res_high_po_0p35 $name $x $y [list l $segment nx $nx guard 0] rotate
    set left1 [expr {$x - $head_outer}]
    set left2 [expr {$x - $head_inner}]
    set right1 [expr {$x + $head_inner}]
    set right2 [expr {$x + $head_outer}]
    set strips {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend strips [expr {$y + ($k - ($nx - 1) / 2.0) * 0.83}]
    }
    for {set a 1} {$a < $nx - 2} {incr a} {
        lassign [expr {$a % 2 ? [list $right1 $right2] : [list $left1 $left2]}] x1 x2
        area m1 $x1 [expr {[lindex $strips $a] - 0.125}] $x2 [expr {[lindex $strips [expr {$a + 1}]] + 0.125}]
    }
    foreach {k ring} [list 0 $bottom [expr {$nx - 1}] $top] {
        set strip [lindex $strips $k]
        foreach {x1 x2} [list $left1 $left2 $right1 $right2] {
            area m1 $x1 [expr {min($strip, $ring) - 0.125}] $x2 [expr {max($strip, $ring) + 0.125}]
        }
    }
    return [list $left1 $left2 $right1 $right2 $strips]
}

# drain strip joined to the gate head on one side, for a diode
proc diode {x y head side strip} {
    area m1 [expr {$x + $side * 0.9}] [expr {$y + $strip * 1.95}] [expr {$x + $side * ($head + 0.115)}] [expr {$y + $strip * 2.26}]
}

# source and drain strips and the outer gate head of a dummy, on one first-metal block out to edge
proc dummy_tie {x y edge} {
    set side [expr {$edge < $x ? -1 : 1}]
    area m1 [expr {$x + $side * 0.9}] [expr {$y - 2.26}] $edge [expr {$y + 2.26}]
}

# via from first to third metal
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
}

load bias_build -silent

# floorplan, in um: the nmos row at the bottom with the slicer line's sink at its right,
# the filter above the row, the pmos row with the range inverter's pfet and the slicer
# line's diode in one n-well ring, and the cascode-gate drop in a substrate ring on top
set width 21.86
set full_width 38.6
set nmos_y 2.65
set filter_bottom 5.3
set filter_top 10.93
set well_bottom 11.42
set pmos_y 14.07
set well_top 16.72
set drop_bottom 17.21
set drop_top 26.3

# nmos row: the reference diodes between the prect units they set, the nslc diode beside them
set nmos [unit_row nfet_01v8 1.705 $nmos_y {
    {xn_d1 vss} {xn_pr1 nbias} {xn_ref1 iref} {xn_ref2 iref} {xn_pr2 nbias} {xn_slc nslc} {xn_d2 vss}
}]
dict for {name x} $nmos {
    area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$nmos_y - 2.03}]
}
dummy_tie [dict get $nmos xn_d1] $nmos_y 0
dummy_tie [dict get $nmos xn_d2] $nmos_y $width
area m1 [expr {[dict get $nmos xn_d2] + 0.9}] 0 $width [expr {$nmos_y - 2.26}]

# reference diodes on their shared head, which takes iref up
set ref_head [expr {[dict get $nmos xn_ref1] + 1.275}]
diode [dict get $nmos xn_ref1] $nmos_y 1.275 1 1
diode [dict get $nmos xn_ref2] $nmos_y 1.275 -1 1
stack $ref_head $nmos_y

# nslc diode, its outer head up to the pmos source
set slc_head [expr {[dict get $nmos xn_slc] + 1.275}]
diode [dict get $nmos xn_slc] $nmos_y 1.275 1 1
stack $slc_head $nmos_y

# prect drains down to their track, nbias on the outer heads of the prect units
set prect_y [expr {$nmos_y + 1.0}]
set nbias_y [expr {$nmos_y - 1.0}]
foreach name {xn_pr1 xn_pr2} {
    set x [dict get $nmos $name]
    area m1 [expr {$x - 0.115}] [expr {$prect_y - 0.1}] [expr {$x + 0.115}] [expr {$nmos_y + 2.26}]
    via 1 $x $prect_y
}
hline m2 [dict get $nmos xn_pr1] [dict get $nmos xn_pr2] $prect_y 0.14
set nbias_heads [list [expr {[dict get $nmos xn_pr1] - 1.275}] [expr {[dict get $nmos xn_pr2] + 1.275}]]
foreach x $nbias_heads {
    via 1 $x $nbias_y
}

# filter: four 12.5 um segments in series and a dummy at each side, turned so that the
# segments run along the row
set segment 12.5
set head_inner [expr {$segment / 2.0 - 0.055}]
set head_outer [expr {$segment / 2.0 + 2.05}]
set filter_x [expr {0.565 + ($segment + 4.16) / 2.0}]
set filter_y [expr {($filter_bottom + $filter_top) / 2.0}]
lassign [turned_row xr_filt $filter_x $filter_y 6 $filter_bottom $filter_top] left1 left2 right1 right2 strips

# filter ends: nbias down to its track, iref across to the reference head
set nbias_x 1.2
set iref_x 2.0
stack $nbias_x [lindex $strips 1]
via 2 $nbias_x $nbias_y
vline m3 $nbias_x $nbias_y [lindex $strips 1]
hline m2 $nbias_x [lindex $nbias_heads 1] $nbias_y 0.14
via 1 $iref_x [lindex $strips 4]
hline m2 $iref_x $ref_head [lindex $strips 4] 0.14
via 2 $ref_head [lindex $strips 4]
vline m3 $ref_head $nmos_y [lindex $strips 4]

# pmos row: prect diodes and the nslc source on one gate line, dummies on vdd
set pmos [unit_row pfet_01v8 1.75 $pmos_y {
    {xp_d1 vdd} {xp_pr1 prect} {xp_pr2 prect} {xp_slc prect} {xp_d2 vdd}
}]
dict for {name x} $pmos {
    area m1 [expr {$x - 0.15}] [expr {$pmos_y + 2.03}] [expr {$x + 0.15}] $well_top
}
dummy_tie [dict get $pmos xp_d1] $pmos_y 0
dummy_tie [dict get $pmos xp_d2] $pmos_y [expr {[dict get $pmos xp_d2] + 1.435}]

# prect diodes on their shared head, which takes prect down to the nmos track
set prect_head [expr {[dict get $pmos xp_pr1] + 1.32}]
diode [dict get $pmos xp_pr1] $pmos_y 1.32 1 -1
diode [dict get $pmos xp_pr2] $pmos_y 1.32 -1 -1
set prect_top [expr {$pmos_y - 1.07}]
stack $prect_head $prect_top
via 2 $prect_head $prect_y
vline m3 $prect_head $prect_y $prect_top

# nslc from the pmos drain across to the strap down to the nmos diode
set x [dict get $pmos xp_slc]
set nslc_y [expr {$pmos_y - 1.17}]
area m1 [expr {$x - 0.115}] [expr {$pmos_y - 2.26}] [expr {$x + 0.115}] [expr {$nslc_y + 0.1}]
via 1 $x $nslc_y
hline m2 $x $slc_head $nslc_y 0.14
via 2 $slc_head $nslc_y
vline m3 $slc_head $nmos_y $nslc_y

# range inverter, apart at the right: nfet beside the filter, pfet beside the pmos dummy;
# lp runs on second metal over the source strips, lpb over the drains
set inverter_x 19.6
set gate_x [expr {$inverter_x - 0.395}]
set drain_x [expr {$inverter_x + 0.395}]
set n_diff [expr {$filter_bottom + 0.355 + 0.21}]
set p_diff [expr {$well_top - 0.355 - 0.42}]
place nfet_01v8 xn_lp $inverter_x [expr {$n_diff + 0.155}] {w 0.42 l 0.5 guard 0 botc 0}
place pfet_01v8 xp_lp $inverter_x [expr {$p_diff - 0.095}] {w 0.84 l 0.5 guard 0 topc 0}
area m1 [expr {$gate_x - 0.115}] $filter_bottom [expr {$gate_x + 0.115}] $n_diff
area m1 [expr {$gate_x - 0.115}] $p_diff [expr {$gate_x + 0.115}] $well_top
set n_head [expr {$n_diff + 0.21 + 0.275}]
set p_head [expr {$p_diff - 0.42 - 0.32}]
area m1 [expr {$gate_x - 0.18}] [expr {$n_head - 0.115}] $inverter_x [expr {$n_head + 0.115}]
area m1 [expr {$gate_x - 0.18}] [expr {$p_head - 0.115}] $inverter_x [expr {$p_head + 0.115}]
via 1 $gate_x $n_head
via 1 $gate_x $p_head
vline m2 $gate_x $n_head $p_head
via 1 $drain_x $n_diff
via 1 $drain_x $p_diff
vline m2 $drain_x $n_diff $p_diff


# slicer line sink: four 2/4 units in series on nslc, turned and sharing their heads, the
# three lower ones shorted by xn_psw in the fast range; second-metal bridges join the
# drains in turn, from pcas at the bottom of xn_ps1 to vss at the bottom of xn_ps4
set stack_x 24.6
set stack_pitch 2.55
set column 0
foreach name {xn_ps4 xn_ps3 xn_ps2 xn_ps1} {
    set x [expr {$stack_x + $column * $stack_pitch}]
    place nfet_01v8 $name $x $nmos_y {w 2 l 4 guard 0} rotate
    dict set stack $name $x
    incr column
}
set stack_low [expr {$nmos_y - 2.145}]
set stack_high [expr {$nmos_y + 2.145}]
area m1 [expr {[dict get $stack xn_ps4] - 0.15}] 0 [expr {[dict get $stack xn_ps4] + 0.15}] [expr {$nmos_y - 2.03}]
foreach {a b y} [list xn_ps4 xn_ps3 $stack_high xn_ps3 xn_ps2 $stack_low xn_ps2 xn_ps1 $stack_high] {
    via 1 [dict get $stack $a] $y
    via 1 [dict get $stack $b] $y
    hline m2 [dict get $stack $a] [dict get $stack $b] $y 0.14
}
for {set head 0} {$head <= 4} {incr head} {
    via 1 [expr {$stack_x + ($head - 0.5) * $stack_pitch}] $nmos_y
}
hline m2 $slc_head [expr {$stack_x + 3.5 * $stack_pitch}] $nmos_y 0.14

# range switch across the three lower units: source to the ring, drain to the bridge
# above xn_ps2 and xn_ps1, gate on lpb
set switch_x 35.8
set switch_y 2.9
place nfet_01v8 xn_psw $switch_x $switch_y {w 2 l 0.15 guard 0 topc 0}
set switch_tie [expr {$switch_x - 1.0}]
area m1 [expr {$switch_tie - 0.15}] 0 [expr {$switch_tie + 0.15}] [expr {$switch_y + 0.23}]
area m1 $switch_tie [expr {$switch_y - 0.1}] [expr {$switch_x - 0.22}] [expr {$switch_y + 0.23}]
via 1 [expr {$switch_x + 0.22}] [expr {$switch_y + 0.6}]
vline m2 [expr {$switch_x + 0.22}] [expr {$switch_y + 0.6}] $stack_high 0.14
hline m2 [dict get $stack xn_ps1] [expr {$switch_x + 0.22}] $stack_high 0.14
set switch_gate [expr {$switch_y - 1.12}]
stack $switch_x $switch_gate
set lpb_x 21.0
hline m3 $lpb_x $switch_x $switch_gate 0.15
set n_lpb [expr {$filter_bottom + 0.355 + 0.21}]
vline m3 $lpb_x $switch_gate $n_lpb 0.15
via 2 $lpb_x $n_lpb
hline m2 [expr {19.6 + 0.395}] $lpb_x $n_lpb 0.14

# pslc diode, one folding-source unit of 1/8 drawn flat: source out to the left and up
# to the ring, drain tied to the upper gate head
set psl_x 28.0
place pfet_01v8 xp_psl $psl_x $pmos_y {w 1 l 8 guard 0}
set psl_source [expr {$psl_x - 4.145}]
set psl_drain [expr {$psl_x + 4.145}]
area m1 [expr {$psl_x - 5.15}] [expr {$pmos_y - 0.13}] [expr {$psl_source + 0.115}] [expr {$pmos_y + 0.13}]
area m1 [expr {$psl_x - 5.3}] [expr {$pmos_y - 0.13}] [expr {$psl_x - 5.0}] $well_top
area m1 [expr {$psl_drain - 0.345}] [expr {$pmos_y + 0.4}] [expr {$psl_drain + 0.115}] [expr {$pmos_y + 0.935}]
stack $psl_drain $pmos_y

# cascode-gate drop: eight 12.5 um segments in series and a dummy at each side, turned
# so that the segments run along the row; both ends on the left
set drop_x [expr {$full_width - 1.3 - ($segment + 4.16) / 2.0}]
set drop_y [expr {($drop_bottom + $drop_top) / 2.0}]
lassign [turned_row xr_cas $drop_x $drop_y 10 $drop_bottom $drop_top] drop_left1 drop_left2 drop_right1 drop_right2 drop_strips
set drop_end_x [expr {($drop_left1 + $drop_left2) / 2.0}]

# pslc up third metal to the first segment, pcas from the top of xn_ps1 round the right
set pslc_top [lindex $drop_strips 1]
vline m3 $psl_drain $pmos_y $pslc_top 0.15
hline m3 $drop_end_x $psl_drain $pslc_top 0.15
via 2 $psl_drain $pslc_top
stack $drop_end_x $pslc_top
set pcas_x [expr {$full_width - 1.1}]
set pcas_low [expr {$nmos_y - 2.145}]
via 1 [dict get $stack xn_ps1] $pcas_low
hline m2 [dict get $stack xn_ps1] $pcas_x $pcas_low 0.14
via 2 $pcas_x $pcas_low
set pcas_top [lindex $drop_strips 8]
vline m3 $pcas_x $pcas_low $pcas_top 0.15
hline m3 $drop_end_x $pcas_x $pcas_top 0.15
stack $drop_end_x $pcas_top

# tap rings: one substrate ring round the nmos rows, one round the filter, the n-well
# ring above them and one substrate ring round the drop
substrate_ring 0 0 $full_width $filter_bottom
substrate_ring 0 $filter_bottom $width $filter_top
well_ring 0 $well_bottom $full_width $well_top
substrate_ring 0 $drop_bottom $full_width $drop_top

# ports, in the order of the schematic
terminal iref 3 $ref_head [expr {$filter_y + 1.0}] 1
terminal lp 2 $gate_x $filter_top 2
terminal nbias 3 $nbias_x [expr {$nmos_y + 1.0}] 3
terminal nslc 3 $slc_head [expr {$filter_y + 1.0}] 4
terminal pslc 3 $psl_drain [expr {$well_top + 0.25}] 5
terminal pcas 3 $pcas_x [expr {$filter_top + 2.0}] 6
terminal prect 3 $prect_head $filter_y 7
terminal lpb 2 $drain_x [expr {$filter_top + 1.5}] 8
terminal vdd 1 [expr {$width / 2.0}] $well_top 9
terminal vss 1 [expr {$width / 2.0}] 0 10

lassign [cell_size] cell_width cell_height
puts "bias: $cell_width by $cell_height um"

# flat cell for the gds
select top cell
flatten bias
load bias
gds write bias.gds
quit -noprompt
