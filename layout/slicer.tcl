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
# the nmos mirror with the second stage beside the pair, and one n-well on top with the
# cascodes under the buses, the folding sources, the second stage's source and the
# hysteresis chain. o1 stays short, between the mirror and the cascodes just above it
set tail_y 6.0
set switch_y 2.0
set bottom_top 10.6

set pair_bottom 11.2
set pair_x 2.1
set pair_pitch 3.2
set pair_low 14.25
set pair_high 19.93
set pair_right 20.2
set pair_top 23.2

set block_left 21.6

set well_bottom 24.6
set well_top 40.2
set well_right 39.0
set source_y 33.9
set cascode_y 25.9
set da_bus 27.6
set db_bus 28.3
set out_bus 29.0

# input pair, ABBA over BAAB
set pair_tracks {da -0.6 tail -0.06 db 0.6}
set pair_da_x [expr {$pair_x + 1.5 * $pair_pitch}]
set pair_tail_x [expr {$pair_x + 3.5 * $pair_pitch}]
set pair_db_x [expr {$pair_x + 2.5 * $pair_pitch}]
set pair_straps [list da $pair_da_x db $pair_db_x]
foreach {y dummies units} [list \
    $pair_high {xn_pd1 xn_pd2} {{xn_pa1 da inp tail} {xn_pb1 db inn tail} {xn_pb2 db inn tail} {xn_pa2 da inp tail}} \
    $pair_low {xn_pd3 xn_pd4} {{xn_pb3 db inn tail} {xn_pa3 da inp tail} {xn_pa4 da inp tail} {xn_pb4 db inn tail}}] {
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

# pair straps run up into the n-well, where the drains fold; they cross the gate buses,
# which is harmless because the folded drains hardly move
vline m3 $pair_da_x [expr {$pair_low - 0.25}] $da_bus 0.15
vline m3 $pair_db_x [expr {$pair_low + 0.6}] $db_bus 0.15
vline m3 $pair_tail_x [expr {$tail_y + 3.0}] [expr {$pair_high - 0.06}] 0.22
via 2 $pair_da_x $da_bus
via 2 $pair_db_x $db_bus

# tail row: eight units of 2/4 turned so that the gate heads face along the row;
# neighbouring units of one gate line share a head (a pitch of 2.55 um puts their
# contacts on the same spot). the two always-on units sit at the right end on nbias and
# the six switched ones on nsw, with a break of 3.18 um between the two groups, as
# between the row and its dummies, which keep their own heads
set tail_units {
    {xn_t3 tail nsw} {xn_t4 tail nsw} {xn_t5 tail nsw} {xn_t6 tail nsw} {xn_t7 tail nsw}
    {xn_t8 tail nsw} {xn_t1 tail nbias} {xn_t2 tail nbias}
}
set tail_bus [expr {$tail_y + 3.0}]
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
    lappend tail_x $x
    dict lappend gate_x $gate $x
    device $name nfet_01v8 2 4 $x $tail_y 1
    area m1 [expr {$x - 0.15}] [expr {$tail_y + 2.03}] [expr {$x + 0.15}] $tail_bus
    via 1 $x $tail_bus
    area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$tail_y - 2.03}]
}
set row_last $x
set row_end [expr {$row_last + $row_break}]
terminal nbias 1 [expr {[lindex [dict get $gate_x nbias] 0] + 1.275}] $tail_y
hline m2 [lindex $tail_x 0] [lindex $tail_x end] $tail_bus
via 2 $pair_tail_x $tail_bus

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

# nmos mirror, ABBA between dummies, its gate heads shared along the row and strapped on
# first metal over the drains; o1 leaves the inner drains on second metal
set mirror_y [expr {$pair_bottom + 5.3}]
set mirror_strap [expr {$mirror_y + 4.6}]
set o1_bus [expr {$mirror_y + 5.6}]
set mirror_dummy_x [expr {$block_left + 1.8}]
set mirror_x [expr {$mirror_dummy_x + 1.8}]
set mirror_pitch 1.05
set column 0
foreach {name drain} {xn_ma1 ca xn_mb1 o1 xn_mb2 o1 xn_ma2 ca} {
    set x [expr {$mirror_x + $column * $mirror_pitch}]
    device $name nfet_01v8 0.5 8 $x $mirror_y 1
    area m1 [expr {$x - 0.15}] $pair_bottom [expr {$x + 0.15}] [expr {$mirror_y - 4.03}]
    if {$drain eq "ca"} {
        area m1 [expr {$x - 0.25}] [expr {$mirror_y + 4.03}] [expr {$x + 0.25}] $mirror_strap
    } else {
        via 1 $x [expr {$mirror_y + 4.145}]
        vline m2 $x [expr {$mirror_y + 4.145}] $o1_bus 0.14
        lappend o1_x $x
    }
    incr column
}
set mirror_last [expr {$mirror_x + 3 * $mirror_pitch}]
for {set head 0} {$head <= 4} {incr head} {
    set x [expr {$mirror_x + ($head - 0.5) * $mirror_pitch}]
    area m1 [expr {$x - 0.115}] [expr {$mirror_y + 3.9}] [expr {$x + 0.115}] $mirror_strap
}
area m1 [expr {$mirror_x - 0.64}] [expr {$mirror_strap - 0.13}] [expr {$mirror_last + 0.64}] [expr {$mirror_strap + 0.13}]
set mirror_dummy_end [expr {$mirror_last + 1.8}]
foreach {name x} [list xn_md1 $mirror_dummy_x xn_md2 $mirror_dummy_end] {
    device $name nfet_01v8 0.5 8 $x $mirror_y 1
    area m1 [expr {$x - 0.64}] $pair_bottom [expr {$x + 0.64}] [expr {$mirror_y + 4.26}]
}

# second stage beside the mirror: gate head out to a via clear of its contacts, drain
# up to third metal
set stage_x [expr {$mirror_dummy_end + 2.65}]
set stage_y [expr {$pair_bottom + 8.0}]
device xn_cs nfet_01v8 1 0.5 $stage_x $stage_y 1
area m1 [expr {$stage_x - 0.15}] $pair_bottom [expr {$stage_x + 0.15}] [expr {$stage_y - 0.28}]
set stage_gate_x [expr {$stage_x - 1.3}]
area m1 $stage_gate_x [expr {$stage_y - 0.13}] [expr {$stage_x - 0.66}] [expr {$stage_y + 0.13}]
via 1 $stage_gate_x $stage_y
vline m2 $stage_gate_x $stage_y $o1_bus 0.14
lappend o1_x $stage_gate_x
set out_x [expr {$stage_x - 0.2}]
via 1 $out_x [expr {$stage_y + 0.395}]
via 2 $out_x [expr {$stage_y + 0.395}]
set block_right [expr {$stage_x + 2.1}]
hline m2 [lindex [lsort -real $o1_x] 0] [lindex [lsort -real $o1_x] end] $o1_bus 0.14

# folding sources and the second stage's source: sixteen 1/8 units in one turned row,
# ABBAABBAABBA for the folding pairs and the four second-stage units at the right end,
# every gate head shared and strapped on second metal through the middle of the row,
# sources up to the well ring and drains down to their buses
set source_pitch 1.64
set source_dummy_x 2.0
set source_x [expr {$source_dummy_x + 2.2}]
set source_units {
    {xp_fa1 da} {xp_fb1 db} {xp_fb2 db} {xp_fa2 da} {xp_fa3 da} {xp_fb3 db} {xp_fb4 db} {xp_fa4 da}
    {xp_fa5 da} {xp_fb5 db} {xp_fb6 db} {xp_fa6 da} {xp_k1 out} {xp_k2 out} {xp_k3 out} {xp_k4 out}
}
set bus_y [dict create da $da_bus db $db_bus out $out_bus]
set column 0
foreach unit $source_units {
    lassign $unit name drain
    set x [expr {$source_x + $column * $source_pitch}]
    device $name pfet_01v8 1 8 $x $source_y 1
    area m1 [expr {$x - 0.15}] [expr {$source_y + 4.03}] [expr {$x + 0.15}] $well_top
    set bus [dict get $bus_y $drain]
    area m1 [expr {$x - 0.15}] $bus [expr {$x + 0.15}] [expr {$source_y - 4.03}]
    via 1 $x $bus
    dict lappend bus_x $drain $x
    incr column
}
set source_last [expr {$source_x + ($column - 1) * $source_pitch}]
for {set head 0} {$head <= $column} {incr head} {
    via 1 [expr {$source_x + ($head - 0.5) * $source_pitch}] $source_y
}
set source_dummy_end [expr {$source_last + 2.2}]
foreach {name x} [list xp_sd1 $source_dummy_x xp_sd2 $source_dummy_end] {
    device $name pfet_01v8 1 8 $x $source_y 1
    area m1 [expr {$x - 0.94}] [expr {$source_y - 4.26}] [expr {$x + 0.94}] $well_top
}

# hysteresis source: four 0.42/10 units in series in a turned column beside the row, on
# the same gate heads; second-metal bridges join their ends in turn, from vdd at the
# bottom of the first to hs at the bottom of the last, next to the switch
set chain_pitch 1.06
set chain_x [expr {$source_dummy_end + 2.8}]
set chain_top [expr {$source_y + 5.145}]
set chain_bottom [expr {$source_y - 5.145}]
set column 0
foreach name {xp_hs1 xp_hs2 xp_hs3 xp_hs4} {
    set x [expr {$chain_x + $column * $chain_pitch}]
    device $name pfet_01v8 0.42 10 $x $source_y 1
    lappend chain_xs $x
    incr column
}
area m1 [expr {[lindex $chain_xs 0] - 0.15}] $well_bottom [expr {[lindex $chain_xs 0] + 0.15}] [expr {$source_y - 5.03}]
foreach {a b y} [list 0 1 $chain_top 1 2 $chain_bottom 2 3 $chain_top] {
    set xa [lindex $chain_xs $a]
    set xb [lindex $chain_xs $b]
    via 1 $xa $y
    via 1 $xb $y
    hline m2 $xa $xb $y 0.14
}
set chain_last [lindex $chain_xs end]
via 1 $chain_last $chain_bottom
for {set head 0} {$head <= 4} {incr head} {
    via 1 [expr {$chain_x + ($head - 0.5) * $chain_pitch}] $source_y
}

# pbias strap through the heads of the row and the chain
set pbias_left [expr {$source_x - 0.5 * $source_pitch}]
hline m2 $pbias_left [expr {$chain_last + 0.5 * $chain_pitch}] $source_y 0.14
terminal pbias 2 $pbias_left $source_y

# cascodes turned under the buses: ca at the left over the mirror, cb at the right over
# the second stage's gate, with their gates joined between them for pcas
set ca_x 25.5
set cb_x 31.0
place pfet_01v8 xp_ca $ca_x $cascode_y {w 2 l 0.5 guard 0} rotate
place pfet_01v8 xp_cb $cb_x $cascode_y {w 2 l 0.5 guard 0} rotate
set cascode_source [expr {$cascode_y + 0.395}]
set cascode_drain [expr {$cascode_y - 0.395}]
via 1 $ca_x $cascode_source
vline m2 $ca_x $cascode_source $da_bus 0.14
set cb_source_x [expr {$cb_x - 0.5}]
via 1 $cb_source_x $cascode_source
vline m2 $cb_source_x $cascode_source $db_bus 0.14
area m1 [expr {$ca_x + 1.2}] [expr {$cascode_y - 0.115}] [expr {$cb_x - 1.2}] [expr {$cascode_y + 0.115}]
terminal pcas 1 [expr {$ca_x - 1.32}] $cascode_y

# ca straight down to the mirror strap
set ca_riser_x [expr {$mirror_x + 0.5 * $mirror_pitch}]
via 1 $ca_riser_x $cascode_drain
via 2 $ca_riser_x $cascode_drain
vline m3 $ca_riser_x $mirror_strap $cascode_drain 0.15
via 1 $ca_riser_x $mirror_strap
via 2 $ca_riser_x $mirror_strap

# o1 straight down from cb's drain to the bus over the mirror
set o1_riser_x $stage_gate_x
via 1 $o1_riser_x $cascode_drain
via 2 $o1_riser_x $cascode_drain
vline m3 $o1_riser_x $o1_bus [expr {$cascode_y + 0.58}] 0.15
via 2 $o1_riser_x $o1_bus

# hysteresis switch beside cb: hs down from the chain, drain across to o1 on second
# metal, gate on out from its riser
set hyst_x [expr {$cb_x + 3.9}]
set hyst_y [expr {$cascode_y + 0.7}]
device xp_hw pfet_01v8 0.84 0.5 $hyst_x $hyst_y 0 {topc 0}
set hyst_source [expr {$hyst_x - 0.395}]
set hyst_drain [expr {$hyst_x + 0.395}]
vline m2 $chain_last $chain_bottom [expr {$hyst_y + 0.33}] 0.14
hline m2 $hyst_source $chain_last [expr {$hyst_y + 0.33}] 0.14
via 1 $hyst_source [expr {$hyst_y + 0.33}]
via 1 $hyst_drain [expr {$hyst_y - 0.12}]
via 2 $o1_riser_x [expr {$hyst_y - 0.12}]
hline m2 $o1_riser_x $hyst_drain [expr {$hyst_y - 0.12}] 0.14
set hyst_gate [expr {$hyst_y - 1.1}]
area m1 [expr {$hyst_x - 0.145}] $hyst_gate [expr {$hyst_x + 0.145}] [expr {$hyst_y - 0.65}]
via 1 $hyst_x $hyst_gate

# o1 clamp beside the switch: source on the o1 line, gate tied to the drain and both to
# the mirror block's ring on second metal
set clamp_x [expr {$hyst_x + 2.3}]
set clamp_y $cascode_y
device xp_cl pfet_01v8 0.42 1 $clamp_x $clamp_y 0
set clamp_source [expr {$clamp_x - 0.72}]
set clamp_drain [expr {$clamp_x + 0.72}]
hline m2 $hyst_drain $clamp_source [expr {$hyst_y - 0.12}] 0.14
vline m2 $clamp_source $clamp_y [expr {$hyst_y - 0.12}] 0.14
via 1 $clamp_source $clamp_y
area m1 [expr {$clamp_x + 0.4}] [expr {$clamp_y - 0.645}] [expr {$clamp_drain + 0.115}] [expr {$clamp_y - 0.1}]
via 1 $clamp_drain $clamp_y
set clamp_tie [expr {$pair_top - 0.2}]
vline m2 $clamp_drain $clamp_tie $clamp_y 0.14
hline m2 $block_right $clamp_drain $clamp_tie 0.14
via 1 $block_right $clamp_tie

# buses under the row
dict lappend bus_x da $pair_da_x $ca_x
dict lappend bus_x db $pair_db_x $cb_source_x
dict lappend bus_x out $out_x
foreach net {da db out} {
    set xs [lsort -real [dict get $bus_x $net]]
    hline m2 [lindex $xs 0] [lindex $xs end] [dict get $bus_y $net] 0.14
}

# out: from the second stage's drain up third metal to the out bus, with a branch across
# on second metal to the hysteresis switch's gate
vline m3 $out_x [expr {$stage_y + 0.395}] $out_bus 0.15
via 2 $out_x $out_bus
via 2 $out_x $hyst_gate
hline m2 $out_x $hyst_x $hyst_gate 0.14
terminal out 3 $out_x [expr {($pair_top + $well_bottom) / 2.0}]

# tap rings
set row_right [expr {$row_end + 2.1}]
substrate_ring 0 0 $row_right $bottom_top
substrate_ring 0 $pair_bottom $pair_right $pair_top
substrate_ring $block_left $pair_bottom $block_right $pair_top
area m1 -0.175 $bottom_top [expr {$pair_right + 0.175}] $pair_bottom
area m1 [expr {$block_left - 0.175}] $bottom_top [expr {$row_right + 0.175}] $pair_bottom
well_ring 0 $well_bottom $well_right $well_top

# ports
terminal inp 2 $pair_x [expr {($pair_low + $pair_high) / 2.0 + 2.275}]
terminal inn 2 $pair_end [expr {($pair_low + $pair_high) / 2.0 - 2.275}]
terminal vdd 1 [expr {$well_right / 2.0}] $well_top
terminal vss 1 10.0 0

# flat cell for the GDS
select top cell
flatten slicer
load slicer
gds write slicer.gds
quit -noprompt
