units internal
snap internal
drc off

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    area $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    switch $level {
        1 { square m1 $x $y 0.18; square m2 $x $y 0.18; square via1 $x $y 0.13 }
        2 { square m2 $x $y 0.19; square m3 $x $y 0.2; square via2 $x $y 0.14 }
        3 { square m3 $x $y 0.21; square m4 $x $y 0.21; square via3 $x $y 0.16 }
    }
}

proc hline {layer x1 x2 y} {
    area $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    area $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
}

proc pin {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# generator output
# the kit's generators report a refused or clipped size only as a message, so any message
# other than the bounding-box note stops the build, and the drawn sizes are read back
proc generate {name type parameters} {
    set ::generator_messages {}
    rename ::puts ::kit_puts
    proc ::puts {args} {
        set text [lindex $args end]
        if {![string match "Diagnostic: Device bounding box*" $text]} {
            lappend ::generator_messages $text
        }
    }
    set failed [catch {magic::gencell sky130::sky130_fd_pr__$type $name {*}$parameters} result]
    rename ::puts {}
    rename ::kit_puts ::puts
    if {$failed} {
        lappend ::generator_messages $result
    }
    set cell [instance list celldef $name]
    if {$cell eq ""} {
        lappend ::generator_messages "no cell was placed"
    } else {
        set drawn [cellname list property $cell parameters]
        foreach key {w l nf m} {
            if {![dict exists $drawn $key] || [dict get $drawn $key] != [dict get $parameters $key]} {
                lappend ::generator_messages "$key drawn differs from [dict get $parameters $key]"
            }
        }
    }
    if {[llength $::generator_messages] > 0} {
        foreach message $::generator_messages {
            puts stderr "layout: $name ($type w=[dict get $parameters w] l=[dict get $parameters l]): $message"
        }
        exit 1
    }
}

# one device, centred on x y, optionally turned by 90 degrees
proc device {name type w l x y {turn 0}} {
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters guard 0
    box 0 0 0 0
    generate $name $type $parameters
    select cell $name
    if {$turn} {
        rotate 90
        select cell $name
    }
    set bounds [box values]
    set width [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]]
    set height [magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

# tap rings on their centre lines, with first metal over the local interconnect
proc ring_metal {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        area m1 [expr {$a1 - 0.175}] [expr {$b1 - 0.175}] [expr {$a2 + 0.175}] [expr {$b2 + 0.175}]
    }
    area mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    area mcon [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    area mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    area mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
}

proc substrate_ring {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::subconn_guard_draw
    ring_metal $x1 $y1 $x2 $y2
}

proc well_ring {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::nwell_draw
    ring_metal $x1 $y1 $x2 $y2
}

# matched row
# units are {name drain gate source}; odd columns have the drain on the left, so that
# neighbours share the orientation of a mirrored pair. dummies get a closed first-metal
# loop over both pads and both strips, to be tied to the rail by the caller
proc matched_row {type w l x0 pitch y dummies units buses top_net bottom_net} {
    set strip [expr {$l / 2.0 + 0.145}]
    if {$type eq "pfet_01v8"} {
        set pad [expr {$w / 2.0 + 0.32}]
    } else {
        set pad [expr {$w / 2.0 + 0.275}]
    }
    set outer [expr {$strip + 0.115}]
    set inner [expr {$l / 2.0 - 0.1}]
    set pad_edge [expr {$pad + 0.115}]

    set column 0
    foreach name [concat [lindex $dummies 0] $units [lindex $dummies 1]] {
        set x [expr {$x0 + $column * $pitch}]
        if {$column == 0 || $column == 5} {
            device $name $type $w $l $x $y
            area m1 [expr {$x - $outer}] [expr {$y - $pad_edge}] [expr {$x - $inner}] [expr {$y + $pad_edge}]
            area m1 [expr {$x + $inner}] [expr {$y - $pad_edge}] [expr {$x + $outer}] [expr {$y + $pad_edge}]
        } else {
            lassign $name name drain gate source
            device $name $type $w $l $x $y
            if {$column % 2 == 1} {
                set left $drain
                set right $source
            } else {
                set left $source
                set right $drain
            }
            via 1 [expr {$x - $strip}] [expr {$y + [dict get $buses $left]}]
            via 1 [expr {$x + $strip}] [expr {$y + [dict get $buses $right]}]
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

load slicer_build -silent

# floorplan, in um: the tail row at the bottom, the input pair above its left half and
# the PMOS mirror with the second stage in one n-well beside the pair
set tail_y 6.0
set switch_y 1.2
set tail_top 10.6

set pair_bottom 11.2
set pair_x 2.1
set pair_pitch 3.2
set pair_low 14.25
set pair_high 19.93
set pair_right 20.2
set pair_top 23.2

set mirror_x 23.1
set mirror_pitch 2.2
set mirror_low 17.2
set mirror_high 26.8
set well_left 21.6
set well_bottom 12.2
set well_top 32.0
set stage_x 36.05
set stage_y [expr {$mirror_high + 1.84}]
set well_right 37.3

# input pair, ABBA over BAAB
set pair_buses {tail -1.2 d1 0 o1 1.2}
matched_row nfet_01v8 4 2 $pair_x $pair_pitch $pair_high {xn_pd1 xn_pd2} {
    {xn_pa1 d1 inp tail} {xn_pb1 o1 inn tail} {xn_pb2 o1 inn tail} {xn_pa2 d1 inp tail}
} $pair_buses inp inn
matched_row nfet_01v8 4 2 $pair_x $pair_pitch $pair_low {xn_pd3 xn_pd4} {
    {xn_pb3 o1 inn tail} {xn_pa3 d1 inp tail} {xn_pa4 d1 inp tail} {xn_pb4 o1 inn tail}
} $pair_buses inp inn

set pair_first [expr {$pair_x + $pair_pitch}]
set pair_last [expr {$pair_x + 4 * $pair_pitch}]
set pair_end [expr {$pair_x + 5 * $pair_pitch}]
foreach y [list $pair_low $pair_high] {
    foreach {net offset} $pair_buses {
        hline m2 [expr {$pair_first - 1.145}] [expr {$pair_last + 1.145}] [expr {$y + $offset}]
    }
}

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

# pair straps: d1, tail and o1 in the gaps between the columns
set pair_d1_x [expr {$pair_x + 1.5 * $pair_pitch}]
set pair_tail_x [expr {$pair_x + 2.5 * $pair_pitch}]
set pair_o1_x [expr {$pair_x + 3.5 * $pair_pitch}]
foreach y [list $pair_low $pair_high] {
    via 2 $pair_d1_x $y
    via 2 $pair_tail_x [expr {$y - 1.2}]
    via 2 $pair_o1_x [expr {$y + 1.2}]
}
vline m3 $pair_d1_x $pair_low $pair_high 0.22
vline m3 $pair_o1_x [expr {$pair_low + 1.2}] [expr {$pair_high + 1.2}] 0.22
vline m3 $pair_tail_x [expr {$tail_y + 3.0}] [expr {$pair_high - 1.2}] 0.22

# mirror load, interdigitated as the pair; every gate on d1
set mirror_buses {vdd -2.0 d1 0 o1 2.0}
matched_row pfet_01v8 8 1 $mirror_x $mirror_pitch $mirror_high {xp_ld1 xp_ld2} {
    {xp_la1 d1 d1 vdd} {xp_lb1 o1 d1 vdd} {xp_lb2 o1 d1 vdd} {xp_la2 d1 d1 vdd}
} $mirror_buses d1 none
matched_row pfet_01v8 8 1 $mirror_x $mirror_pitch $mirror_low {xp_ld3 xp_ld4} {
    {xp_lb3 o1 d1 vdd} {xp_la3 d1 d1 vdd} {xp_la4 d1 d1 vdd} {xp_lb4 o1 d1 vdd}
} $mirror_buses d1 none

set mirror_first [expr {$mirror_x + $mirror_pitch}]
set mirror_last [expr {$mirror_x + 4 * $mirror_pitch}]
set mirror_end [expr {$mirror_x + 5 * $mirror_pitch}]
foreach y [list $mirror_low $mirror_high] {
    hline m2 [expr {$mirror_first - 0.645}] [expr {$mirror_last + 0.645}] $y
    hline m2 [expr {$mirror_first - 0.645}] [expr {$mirror_last + 0.645}] [expr {$y + 2.0}]
    hline m2 $mirror_first $mirror_last [expr {$y + 4.32}]
    hline m2 $well_left $well_right [expr {$y - 2.0}]
    via 1 $well_left [expr {$y - 2.0}]
    via 1 $well_right [expr {$y - 2.0}]
    via 1 [expr {$mirror_x - 0.58}] [expr {$y - 2.0}]
    via 1 [expr {$mirror_end + 0.58}] [expr {$y - 2.0}]
}

# second stage, its gate pad level with a free track above the upper o1 bus
device xp_cs pfet_01v8 2 0.5 $stage_x $stage_y
set stage_gate [expr {$stage_y + 1.36}]
via 1 $stage_x $stage_gate
set mirror_o1_x [expr {$mirror_x + 3.5 * $mirror_pitch}]
hline m2 $mirror_o1_x $stage_x $stage_gate
via 1 [expr {$stage_x - 0.395}] $stage_y
set out_x [expr {$stage_x - 1.05}]
hline m2 $out_x [expr {$stage_x - 0.395}] $stage_y
via 2 $out_x $stage_y
area m1 [expr {$stage_x + 0.28}] [expr {$stage_y - 0.6}] $well_right [expr {$stage_y + 0.6}]

# mirror straps
set mirror_d1_x [expr {$mirror_x + 1.5 * $mirror_pitch}]
foreach y [list $mirror_low $mirror_high] {
    via 2 $mirror_d1_x $y
    via 2 $mirror_d1_x [expr {$y + 4.32}]
    via 2 $mirror_o1_x [expr {$y + 2.0}]
}
via 2 $mirror_o1_x $stage_gate
set d1_track 18.0
set o1_track 19.0
vline m3 $mirror_d1_x $mirror_low [expr {$mirror_high + 4.32}] 0.22
vline m3 $mirror_o1_x $o1_track $stage_gate 0.22

# d1 and o1 between the pair and the mirror on fourth metal
via 3 $pair_d1_x $d1_track
via 3 $mirror_d1_x $d1_track
hline m4 $pair_d1_x $mirror_d1_x $d1_track
via 3 $pair_o1_x $o1_track
via 3 $mirror_o1_x $o1_track
hline m4 $pair_o1_x $mirror_o1_x $o1_track

# tail row: ten tail and four sink units of 2/4 turned so that the gate heads face
# along the row; neighbouring active units share one head (a pitch of 2.55 um puts
# their contacts on the same spot), dummies keep their own
set tail_units {
    {xn_t3 tail ts} {xn_t4 tail ts} {xn_t5 tail ts} {xn_t6 tail ts} {xn_t1 tail vss}
    {xn_k2 out ks} {xn_k1 out vss} {xn_k3 out ks} {xn_k4 out ks} {xn_t2 tail vss}
    {xn_t7 tail ts} {xn_t8 tail ts} {xn_t9 tail ts} {xn_t10 tail ts}
}
set drain_buses {tail 3.0 out 3.8}
set source_buses {ts -2.9 ks -3.7}
set row_x0 2.1
set row_x1 [expr {$row_x0 + 3.18}]
set row_pitch 2.55
set index 0
foreach unit $tail_units {
    lassign $unit name drain source
    set x [expr {$row_x1 + $index * $row_pitch}]
    dict lappend drain_x $drain $x
    dict lappend source_x $source $x
    device $name nfet_01v8 2 4 $x $tail_y 1
    set top [expr {$tail_y + [dict get $drain_buses $drain]}]
    area m1 [expr {$x - 0.15}] [expr {$tail_y + 2.03}] [expr {$x + 0.15}] $top
    via 1 $x $top
    if {$source eq "vss"} {
        area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$tail_y - 2.03}]
    } else {
        set bottom [expr {$tail_y + [dict get $source_buses $source]}]
        area m1 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$tail_y - 2.03}]
        via 1 $x $bottom
    }
    incr index
}
set row_last [expr {$row_x1 + 13 * $row_pitch}]
set row_end [expr {$row_last + 3.18}]
pin nbias m1 [expr {$row_x1 + 1.275}] $tail_y

# tail row dummies
foreach {name x side} [list xn_td1 $row_x0 -1 xn_td2 $row_end 1] {
    device $name nfet_01v8 2 4 $x $tail_y 1
    area m1 [expr {$x + $side * 0.9}] [expr {$tail_y - 2.26}] [expr {$x + $side * 1.39}] [expr {$tail_y + 2.26}]
    area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$tail_y - 2.03}]
}

# source switches under the ts units, turned as the row: drains up to their buses,
# sources down to the ring, gates joined between the two
set switch_ts_x [expr {$row_x1 + 10.5 * $row_pitch}]
set switch_ks_x [expr {$switch_ts_x + 4.38}]
device xn_ts nfet_01v8 4 0.15 $switch_ts_x $switch_y 1
device xn_ks nfet_01v8 2 0.15 $switch_ks_x $switch_y 1
dict lappend source_x ts $switch_ts_x
dict lappend source_x ks $switch_ks_x
foreach {x net} [list $switch_ts_x ts $switch_ks_x ks] {
    set bottom [expr {$tail_y + [dict get $source_buses $net]}]
    area m1 [expr {$x - 0.15}] [expr {$switch_y + 0.105}] [expr {$x + 0.15}] $bottom
    via 1 $x $bottom
    area m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$switch_y - 0.105}]
}
area m1 [expr {$switch_ts_x + 2.16}] [expr {$switch_y - 0.145}] [expr {$switch_ks_x - 1.16}] [expr {$switch_y + 0.145}]
area m1 [expr {$switch_ts_x - 2.49}] [expr {$switch_y - 0.2}] [expr {$switch_ts_x - 2.16}] [expr {$switch_y + 0.2}]
area m1 [expr {$switch_ks_x + 1.16}] [expr {$switch_y - 0.2}] [expr {$switch_ks_x + 1.49}] [expr {$switch_y + 0.2}]
pin lpb m1 [expr {($switch_ts_x + $switch_ks_x + 1.0) / 2.0}] $switch_y

# tail row buses
foreach {net offset} $drain_buses {
    set xs [lsort -real [dict get $drain_x $net]]
    set last [lindex $xs end]
    if {$net eq "out"} {
        set last $out_x
    }
    hline m2 [lindex $xs 0] $last [expr {$tail_y + $offset}]
}
foreach {net offset} $source_buses {
    set xs [lsort -real [dict get $source_x $net]]
    hline m2 [lindex $xs 0] [lindex $xs end] [expr {$tail_y + $offset}]
}
via 2 $pair_tail_x [expr {$tail_y + 3.0}]
via 2 $out_x [expr {$tail_y + 3.8}]
vline m3 $out_x [expr {$tail_y + 3.8}] $stage_y 0.22

# rings: substrate around the tail row and around the pair, joined on first metal; the
# n-well ring around the mirror and the second stage
set row_right [expr {$row_end + 2.1}]
substrate_ring 0 0 $row_right $tail_top
substrate_ring 0 $pair_bottom $pair_right $pair_top
area m1 -0.175 $tail_top [expr {$pair_right + 0.175}] $pair_bottom
well_ring $well_left $well_bottom $well_right $well_top

# ports
pin inp m2 $pair_x [expr {($pair_low + $pair_high) / 2.0 + 2.275}]
pin inn m2 $pair_end [expr {($pair_low + $pair_high) / 2.0 - 2.275}]
pin out m3 $out_x [expr {$tail_top + 1.0}]
pin vdd m1 [expr {($well_left + $well_right) / 2.0}] $well_top
pin vss m1 [expr {$row_right / 2.0}] 0

# flat cell for the GDS
select top cell
flatten slicer
load slicer
gds write slicer.gds
quit -noprompt
