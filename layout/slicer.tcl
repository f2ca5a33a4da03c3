units internal
snap internal
drc off

source [file join [file dirname [info script]] primitives.tcl]

# one transistor, centred on x y, optionally turned by 90 degrees
proc device {name type w l x y {turn 0} {options {}}} {
    place $type $name $x $y [concat [list w $w l $l guard 0] $options] [expr {$turn ? "rotate" : "none"}]
}

# thin second-metal track through via pads; pads closer than 0.6 um are joined at full
# height, to leave no notch between them
proc track {xs y} {
    set xs [lsort -real $xs]
    hline m2 [lindex $xs 0] [lindex $xs end] $y 0.07
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6} {
            area m2 $a [expr {$y - 0.14}] $b [expr {$y + 0.14}]
        }
    }
}

# matched row
# units are {name drain gate source} in ABBA or BAAB order, with every drain turned to the
# middle, so that the two middle drains meet on a first-metal bridge. contacts cover only
# the middle of each strip, under the tracks, because full strips put about 1 fF more on
# each drain and the delay row has little room on o1
proc matched_row {type w l coverage x0 pitch y dummies units tracks top_net bottom_net} {
    set strip [expr {$l / 2.0 + 0.145}]
    if {$type eq "pfet_01v8"} {
        set pad [expr {$w / 2.0 + 0.32}]
    } else {
        set pad [expr {$w / 2.0 + 0.275}]
    }
    set outer [expr {$strip + 0.115}]
    set inner [expr {$l / 2.0 - 0.1}]
    set pad_edge [expr {$pad + 0.115}]
    set options [list diffcov $coverage viasrc $coverage viadrn $coverage]

    set column 0
    foreach name [concat [lindex $dummies 0] $units [lindex $dummies 1]] {
        set x [expr {$x0 + $column * $pitch}]
        if {$column == 0 || $column == 5} {
            device $name $type $w $l $x $y 0 $options
            area m1 [expr {$x - $outer}] [expr {$y - $pad_edge}] [expr {$x - $inner}] [expr {$y + $pad_edge}]
            area m1 [expr {$x + $inner}] [expr {$y - $pad_edge}] [expr {$x + $outer}] [expr {$y + $pad_edge}]
        } else {
            lassign $name name drain gate source
            device $name $type $w $l $x $y 0 $options
            if {$column <= 2} {
                set drain_x [expr {$x + $strip}]
                set source_x [expr {$x - $strip}]
            } else {
                set drain_x [expr {$x - $strip}]
                set source_x [expr {$x + $strip}]
            }
            via 1 $source_x [expr {$y + [dict get $tracks $source]}]
            set track [expr {$y + [dict get $tracks $drain]}]
            if {$column == 1 || $column == 4} {
                via 1 $drain_x $track
            } elseif {$column == 2} {
                area m1 [expr {$drain_x - 0.115}] [expr {$track - 0.13}] [expr {$drain_x + $pitch - 2 * $strip + 0.115}] [expr {$track + 0.13}]
                via 1 [expr {$x + $pitch / 2.0}] $track
            }
            if {$gate eq $top_net} {
                via 1 $x [expr {$y + $pad}]
            } elseif {$gate eq $bottom_net} {
                via 1 $x [expr {$y - $pad}]
            } else {
                puts stderr "layout: $name: gate $gate is on neither gate bus"
                exit 1
            }
        }
        incr column
    }
}

# second-metal tracks of a matched row
proc row_tracks {x0 pitch strip y units tracks strap_x {source_from {}} {source_to {}}} {
    set outer_net [lindex $units 0 1]
    set middle_net [lindex $units 1 1]
    set source_net [lindex $units 0 3]
    set first [expr {$x0 + $pitch}]
    set last [expr {$x0 + 4 * $pitch}]
    track [list [expr {$first + $strip}] [expr {$last - $strip}] [dict get $strap_x $outer_net]] \
        [expr {$y + [dict get $tracks $outer_net]}]
    set centre [expr {$x0 + 2.5 * $pitch}]
    set middle_track [expr {$y + [dict get $tracks $middle_net]}]
    if {abs([dict get $strap_x $middle_net] - $centre) < 0.01} {
        set jog [expr {$middle_track + ($middle_track > $y ? 0.6 : -0.6)}]
        vline m2 $centre $middle_track $jog 0.07
        via 2 $centre $jog
    } else {
        track [list $centre [dict get $strap_x $middle_net]] $middle_track
        via 2 [dict get $strap_x $middle_net] $middle_track
    }
    if {$source_from eq ""} {
        set source_from [expr {$first - $strip}]
        set source_to [expr {$last + $strip}]
    }
    hline m2 $source_from $source_to [expr {$y + [dict get $tracks $source_net]}] 0.14
    via 2 [dict get $strap_x $outer_net] [expr {$y + [dict get $tracks $outer_net]}]
}

load slicer_build -silent

# floorplan, in um: the tail row at the bottom, the input pair above its left half and
# the PMOS mirror with the second stage in one n-well beside the pair
set tail_y 6.0
set switch_y 2.0
set tail_top 10.6

set pair_bottom 11.2
set pair_x 2.1
set pair_pitch 3.2
set pair_low 14.25
set pair_high 19.93
set pair_right 20.2
set pair_top 23.2

set well_left 21.6
set well_bottom 12.2
set well_top 32.0
set well_right 37.3
set stage_x 22.83
set stage_y 17.5
set mirror_x 24.78
set mirror_pitch 2.2
set mirror_low 17.2
set mirror_high 26.8

# d1 and o1 cross between the pair and the mirror on fourth metal, 5.5 um apart
set d1_link 14.0
set o1_link 19.5

# input pair, ABBA over BAAB
set pair_tracks {d1 -0.6 tail -0.06 o1 0.6}
set pair_d1_x [expr {$pair_x + 1.5 * $pair_pitch}]
set pair_tail_x [expr {$pair_x + 3.5 * $pair_pitch}]
set pair_o1_x [expr {$pair_x + 2.5 * $pair_pitch}]
set pair_straps [list d1 $pair_d1_x o1 $pair_o1_x]
foreach {y dummies units} [list \
    $pair_high {xn_pd1 xn_pd2} {{xn_pa1 d1 inp tail} {xn_pb1 o1 inn tail} {xn_pb2 o1 inn tail} {xn_pa2 d1 inp tail}} \
    $pair_low {xn_pd3 xn_pd4} {{xn_pb3 o1 inn tail} {xn_pa3 d1 inp tail} {xn_pa4 d1 inp tail} {xn_pb4 o1 inn tail}}] {
    matched_row nfet_01v8 4 2 40 $pair_x $pair_pitch $y $dummies $units $pair_tracks inp inn
    row_tracks $pair_x $pair_pitch 1.145 $y $units $pair_tracks $pair_straps
    via 2 $pair_tail_x [expr {$y + [dict get $pair_tracks tail]}]
}

set pair_first [expr {$pair_x + $pair_pitch}]
set pair_last [expr {$pair_x + 4 * $pair_pitch}]
set pair_end [expr {$pair_x + 5 * $pair_pitch}]

# gate buses: inp over the upper pads, inn under the lower ones, each row joined by a
# second-metal trunk over a dummy column
hline m2 $pair_x [expr {$pair_last}] [expr {$pair_high + 2.275}]
hline m2 $pair_x [expr {$pair_x + 3 * $pair_pitch}] [expr {$pair_low + 2.275}]
vline m2 $pair_x [expr {$pair_low + 2.275}] [expr {$pair_high + 2.275}]
hline m2 [expr {$pair_x + 2 * $pair_pitch}] $pair_end [expr {$pair_high - 2.275}]
hline m2 $pair_first $pair_end [expr {$pair_low - 2.275}]
vline m2 $pair_end [expr {$pair_low - 2.275}] [expr {$pair_high - 2.275}]

# pair dummies to the ring
foreach y [list $pair_low $pair_high] {
    area m1 0 [expr {$y - 0.4}] [expr {$pair_x - 0.9}] [expr {$y + 0.4}]
    area m1 [expr {$pair_end + 0.9}] [expr {$y - 0.4}] $pair_right [expr {$y + 0.4}]
}

# pair straps
vline m3 $pair_d1_x $d1_link [expr {$pair_high - 0.6}] 0.15
vline m3 $pair_o1_x [expr {$pair_low + 0.6}] [expr {$pair_high + 1.2}] 0.15
vline m3 $pair_tail_x [expr {$tail_y + 3.0}] [expr {$pair_high - 0.06}] 0.22

# mirror load, interdigitated as the pair; every gate on d1
set mirror_tracks {d1 -0.6 vdd -0.06 o1 0.6}
set mirror_d1_x [expr {$mirror_x + 3.5 * $mirror_pitch}]
set mirror_o1_x [expr {$mirror_x + 2.5 * $mirror_pitch}]
set mirror_straps [list d1 $mirror_d1_x o1 $mirror_o1_x]
set mirror_first [expr {$mirror_x + $mirror_pitch}]
set mirror_last [expr {$mirror_x + 4 * $mirror_pitch}]
set mirror_end [expr {$mirror_x + 5 * $mirror_pitch}]
foreach {y dummies units} [list \
    $mirror_high {xp_ld1 xp_ld2} {{xp_la1 d1 d1 vdd} {xp_lb1 o1 d1 vdd} {xp_lb2 o1 d1 vdd} {xp_la2 d1 d1 vdd}} \
    $mirror_low {xp_ld3 xp_ld4} {{xp_lb3 o1 d1 vdd} {xp_la3 d1 d1 vdd} {xp_la4 d1 d1 vdd} {xp_lb4 o1 d1 vdd}}] {
    matched_row pfet_01v8 8 1 20 $mirror_x $mirror_pitch $y $dummies $units $mirror_tracks d1 none
    row_tracks $mirror_x $mirror_pitch 0.645 $y $units $mirror_tracks $mirror_straps [expr {$mirror_x - 0.58}] $well_right
    hline m2 $mirror_first $mirror_last [expr {$y + 4.32}] 0.14
    via 2 $mirror_d1_x [expr {$y + 4.32}]
    foreach x [list $well_right [expr {$mirror_x - 0.58}] [expr {$mirror_end + 0.58}]] {
        via 1 $x [expr {$y + [dict get $mirror_tracks vdd]}]
    }
}

# second stage under the o1 link, its drain straight above the sink units
device xp_cs pfet_01v8 2 0.5 $stage_x $stage_y 0 {diffcov 40 viasrc 40 viadrn 40}
set stage_gate [expr {$stage_y + 1.36}]
via 1 $stage_x $stage_gate
hline m2 $stage_x [expr {$stage_x + 0.5}] $stage_gate 0.14
via 2 [expr {$stage_x + 0.5}] $stage_gate
vline m3 [expr {$stage_x + 0.5}] $stage_gate $o1_link 0.22
via 3 [expr {$stage_x + 0.5}] $o1_link
set out_x [expr {$stage_x + 0.395}]
via 1 $out_x $stage_y
vline m2 $out_x [expr {$stage_y - 0.8}] $stage_y 0.18
via 2 $out_x [expr {$stage_y - 0.8}]
area m1 $well_left [expr {$stage_y - 0.3}] [expr {$stage_x - 0.28}] [expr {$stage_y + 0.3}]

# mirror straps
vline m3 $mirror_d1_x $d1_link [expr {$mirror_high + 4.32}] 0.15
vline m3 $mirror_o1_x [expr {$mirror_low + 0.6}] [expr {$mirror_high + 1.2}] 0.15

# links
via 3 $pair_d1_x $d1_link
via 3 $mirror_d1_x $d1_link
hline m4 $pair_d1_x $mirror_d1_x $d1_link 0.15
via 3 $pair_o1_x $o1_link
via 3 $mirror_o1_x $o1_link
hline m4 $pair_o1_x $mirror_o1_x $o1_link 0.15

# tail row: ten tail and four sink units of 2/4 turned so that the gate heads face
# along the row; neighbouring units of one gate line share a head (a pitch of 2.55 um
# puts their contacts on the same spot). the three always-on units sit at the right
# end on nbias and the eleven switched ones on nsw, with a break of 3.18 um between
# the two groups, as between the row and its dummies, which keep their own heads
set tail_units {
    {xn_t3 tail nsw} {xn_t4 tail nsw} {xn_t5 tail nsw} {xn_t6 tail nsw} {xn_t7 tail nsw}
    {xn_t8 tail nsw} {xn_t9 tail nsw} {xn_t10 tail nsw} {xn_k2 out nsw} {xn_k3 out nsw}
    {xn_k4 out nsw} {xn_k1 out nbias} {xn_t1 tail nbias} {xn_t2 tail nbias}
}
set drain_buses {tail 3.0 out 3.8}
set row_x0 2.1
set row_x1 [expr {$row_x0 + 3.18}]
set row_pitch 2.55
set row_break 3.18
set x [expr {$row_x1 - $row_pitch}]
set previous_gate ""
foreach unit $tail_units {
    lassign $unit name drain gate
    if {$previous_gate eq "" || $gate eq $previous_gate} {
        set x [expr {$x + $row_pitch}]
    } else {
        set x [expr {$x + $row_break}]
        set break_x [expr {$x - $row_break / 2.0}]
    }
    set previous_gate $gate
    dict lappend drain_x $drain $x
    dict lappend gate_x $gate $x
    device $name nfet_01v8 2 4 $x $tail_y 1
    set top [expr {$tail_y + [dict get $drain_buses $drain]}]
    area m1 [expr {$x - 0.15}] [expr {$tail_y + 2.03}] [expr {$x + 0.15}] $top
    via 1 $x $top
    area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$tail_y - 2.03}]
}
set row_last $x
set row_end [expr {$row_last + $row_break}]
terminal nbias 1 [expr {[lindex [dict get $gate_x nbias] 0] + 1.275}] $tail_y

# tail row dummies
foreach {name x side} [list xn_td1 $row_x0 -1 xn_td2 $row_end 1] {
    device $name nfet_01v8 2 4 $x $tail_y 1
    area m1 [expr {$x + $side * 0.9}] [expr {$tail_y - 2.26}] [expr {$x + $side * 1.39}] [expr {$tail_y + 2.26}]
    area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$tail_y - 2.03}]
}

# gate line switches under the break, gates towards the ring: xn_gd has vss on its
# left strip and nsw on its right, xn_gp nbias on its left and nsw on its right, so
# that each inner strip lies straight under the head of its own group
set switch_options {topc 0}
set hold_x [expr {$break_x - 0.535}]
set pass_x [expr {$break_x + 0.535}]
device xn_gd nfet_01v8 2 0.15 $hold_x [expr {$switch_y - 0.155}] 0 $switch_options
device xn_gp nfet_01v8 2 0.15 $pass_x [expr {$switch_y - 0.155}] 0 $switch_options
set strip_top [expr {$switch_y + 1.0}]
set head_bottom [expr {$tail_y - 1.69}]
foreach x [list [expr {$break_x - 0.315}] [expr {$break_x + 0.315}]] {
    area m1 [expr {$x - 0.115}] [expr {$strip_top - 0.1}] [expr {$x + 0.115}] [expr {$head_bottom + 0.1}]
}

# nsw from the hold switch to the far strip of the pass switch
set link_y [expr {$switch_y + 0.4}]
via 1 [expr {$break_x - 0.315}] $link_y
via 1 [expr {$break_x + 0.755}] $link_y
hline m2 [expr {$break_x - 0.315}] [expr {$break_x + 0.755}] $link_y 0.14

# hold switch source to the vss strap of the last switched unit
area m1 [expr {$break_x - 1.59}] [expr {$switch_y - 0.6}] [expr {$break_x - 0.755}] [expr {$switch_y - 0.3}]

# gate heads widened outwards for the lp and lpb labels
set gate_y [expr {$switch_y - 1.275}]
area m1 [expr {$break_x - 1.2}] [expr {$gate_y - 0.115}] [expr {$hold_x + 0.145}] [expr {$gate_y + 0.115}]
area m1 [expr {$pass_x - 0.145}] [expr {$gate_y - 0.115}] [expr {$break_x + 1.2}] [expr {$gate_y + 0.115}]
terminal lp 1 [expr {$break_x - 0.9}] $gate_y
terminal lpb 1 [expr {$break_x + 0.9}] $gate_y

# tail row buses
foreach {net offset} $drain_buses {
    set xs [lsort -real [dict get $drain_x $net]]
    if {$net eq "out"} {
        set xs [lsort -real [linsert $xs 0 $out_x]]
    }
    hline m2 [lindex $xs 0] [lindex $xs end] [expr {$tail_y + $offset}]
}
via 2 $pair_tail_x [expr {$tail_y + 3.0}]
via 2 $out_x [expr {$tail_y + 3.8}]
vline m3 $out_x [expr {$tail_y + 3.8}] [expr {$stage_y - 0.8}] 0.22

# tap rings
set row_right [expr {$row_end + 2.1}]
substrate_ring 0 0 $row_right $tail_top
substrate_ring 0 $pair_bottom $pair_right $pair_top
area m1 -0.175 $tail_top [expr {$pair_right + 0.175}] $pair_bottom
well_ring $well_left $well_bottom $well_right $well_top

# ports
terminal inp 2 $pair_x [expr {($pair_low + $pair_high) / 2.0 + 2.275}]
terminal inn 2 $pair_end [expr {($pair_low + $pair_high) / 2.0 - 2.275}]
terminal out 3 $out_x [expr {$tail_top + 1.0}]
terminal vdd 1 [expr {($well_left + $well_right) / 2.0}] $well_top
terminal vss 1 [expr {$row_right / 2.0}] 0

# flat cell for the GDS
select top cell
flatten slicer
load slicer
gds write slicer.gds
quit -noprompt
