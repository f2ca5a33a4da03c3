#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

# the full set, which a smaller run only samples
set full_seeds 10
set full_offset_samples 30
set full_corners {slow_cold fast_hot hot_rc_high}
set full_frames {frame_fast_9 frame_lp_9 frame_fast_9_200mv}

array set opt [record::options mismatch_frames [list -config runs/mismatch.toml -out build/mismatch \
    -doc doc/mismatch_frames.rst -jobs 3 -seeds $full_seeds -offset_samples $full_offset_samples -corners $full_corners \
    -frames $full_frames -runs "" -reason ""] $argv {-seeds 2 -offset_samples 2}]

# corners of each frame's own sampled rows
set rows [record::tables $opt(-config) spec 0]
set frame_corners [dict create]
foreach frame [lsort -unique [concat $full_frames $opt(-frames) [lmap pair $opt(-runs) { lindex [split $pair :] 0 }]]] {
    set corners {}
    foreach row $rows {
        if {![string match $frame.* [dict get $row figure]] || ![dict exists $row samples] || ![dict exists $row corners]} continue
        foreach corner [regexp -all -inline {[\w]+} [dict get $row corners]] {
            if {$corner ni $corners} { lappend corners $corner }
        }
    }
    if {![llength $corners]} { puts stderr "mismatch_frames: $frame has no sampled row in $opt(-config)"; exit 2 }
    dict set frame_corners $frame $corners
}

# the full set, and the runs asked for: the frames at the corners named, or pairs named as frame:corner
set full_runs {}
foreach frame $full_frames {
    foreach corner $full_corners {
        if {$corner in [dict get $frame_corners $frame]} { lappend full_runs $frame $corner }
    }
}
set runs {}
if {[llength $opt(-runs)]} {
    foreach pair $opt(-runs) {
        if {![regexp {^(\w+):(\w+)$} $pair -> frame corner]} { puts stderr "mismatch_frames: -runs takes frame:corner, got '$pair'"; exit 2 }
        if {$corner ni [dict get $frame_corners $frame]} { puts stderr "mismatch_frames: $frame has no sampled row at $corner"; exit 2 }
        lappend runs $frame $corner
    }
} else {
    foreach frame $opt(-frames) {
        foreach corner $opt(-corners) {
            if {$corner in [dict get $frame_corners $frame]} { lappend runs $frame $corner }
        }
    }
}
if {![llength $runs]} { puts stderr "mismatch_frames: no frame runs at $opt(-corners)"; exit 2 }

# the offset is sampled at every corner of the frames run
set offset_corners {}
foreach {frame corner} $runs {
    if {$corner ni $offset_corners} { lappend offset_corners $corner }
}

# a run of the full set that is left out must be named in the table with its reason
set omitted {}
foreach {frame corner} $full_runs {
    set asked 0
    foreach {run_frame run_corner} $runs { if {$run_frame eq $frame && $run_corner eq $corner} { set asked 1 } }
    if {!$asked} { lappend omitted $frame $corner }
}
set trial [expr {$opt(-seeds) != $full_seeds || $opt(-offset_samples) != $full_offset_samples}]
if {[llength $omitted] && [string trim $opt(-reason)] eq ""} {
    if {!$trial} { puts stderr "mismatch_frames: a smaller set than the full one needs -reason, for the table"; exit 2 }
    set opt(-reason) "left out of this trial"
}
set run_frames {}
foreach {frame corner} $runs {
    if {$frame ni $run_frames} { lappend run_frames $frame }
}

set figures {errors chips pwe_pct power_uw least_overdrive_mv least_overdrive_chip short_pulses}

proc frame_figures {folder} {
    return [record::log_figures [file join $folder post.log] $::figures]
}

set circuit [record::circuit]

# frames: the nominal run and every sample, one command for each frame and corner
set results [dict create]
foreach {frame corner} $runs {
    set out [file join $opt(-out) $frame $corner]
    set result [record::sim [list signoff sim $opt(-config) $frame --corner $corner --samples $opt(-seeds) \
        -j $opt(-jobs) --out $out]]
    dict set result netlists [record::netlists $out]
    set seeds [dict create]
    set folder [file join $out spec $frame]
    dict set seeds nominal [frame_figures [file join $folder $corner]]
    for {set seed 1} {$seed <= $opt(-seeds)} {incr seed} {
        dict set seeds $seed [frame_figures [file join $folder ${corner}_sample_$seed]]
    }
    dict set result seeds $seeds
    dict set results $frame,$corner $result
}

# offset at each corner of the frames
set offsets [dict create]
foreach corner $offset_corners {
    set out [file join $opt(-out) slicer_offset $corner]
    set result [record::sim [list signoff sim $opt(-config) slicer_offset --corner $corner \
        --samples $opt(-offset_samples) -j $opt(-jobs) --out $out]]
    dict set result netlists [record::netlists $out]
    dict set offsets slicer_offset,$corner $result
}

# views and the runs table
set listed {}
foreach {frame corner} $runs {
    lappend listed [list $frame $corner "nominal and $opt(-seeds) seeds"] [dict get $results $frame,$corner]
}
foreach corner $offset_corners {
    lappend listed [list slicer_offset $corner "$opt(-offset_samples) seeds"] [dict get $offsets slicer_offset,$corner]
}
set summary [record::run_table {Bench Corner Runs} $listed]
set run_table [dict get $summary table]
set views [dict get $summary views]
set total [dict get $summary cpu]

# figures of every seed
set seed_tables ""
foreach frame $run_frames {
    set table [list {Corner Seed Errors Chips "Pulse-width error (%)" "Least overdrive (mV)" "At chip" "Short pulses" "Power (uW)"}]
    foreach {run_frame corner} $runs {
        if {$run_frame ne $frame} continue
        dict for {seed values} [dict get $results $frame,$corner seeds] {
            set line [list $corner $seed]
            foreach name {errors chips pwe_pct least_overdrive_mv least_overdrive_chip short_pulses power_uw} {
                lappend line [expr {[dict exists $values $name] ? [dict get $values $name] : "**no figure**"}]
            }
            lappend table $line
        }
    }
    if {[llength $table] > 1} {
        append seed_tables "$frame\n[string repeat ~ [string length $frame]]\n\n[record::table $table]\n"
    }
}

# rows as signoff judged them, worst over the seeds
set judged_runs {}
foreach {key result} [concat $results $offsets] {
    lassign [split $key ,] bench corner
    lappend judged_runs $bench $corner $result
}
set judged [record::row_table {Row Bench Corner Bound Worst Status} $judged_runs \
    [lmap row $rows { expr {[dict exists $row samples] ? $row : [continue]} }]]
set row_table [dict get $judged table]
set misses [dict get $judged unmet]

# rows of the included configuration, judged on the nominal runs, are listed only when missed
set shown [lmap row $rows { expr {[dict exists $row samples] ? [dict get $row name] : [continue]} }]
foreach {key result} [concat $results $offsets] {
    lassign [split $key ,] bench corner
    dict for {name entry} [dict get $result rows] {
        if {$name in $shown || [dict get $entry verdict] eq "met"} continue
        lappend misses "$name at $corner, nominal run ([dict get $entry status]: [dict get $entry text])"
        if {[dict get $entry verdict] eq "failed"} { record::fail "row $name at $corner: [dict get $entry status]" }
    }
}

# margin against offset at each corner
set margin_table [list {Corner "Offset sigma (mV)" "3 sigma (mV)" "Least overdrive over every seed (mV)" Frame "Least overdrive less 3 sigma (mV)"}]
foreach corner $offset_corners {
    set sigma ""
    if {[dict exists $offsets slicer_offset,$corner rows slicer_offset_sigma_corners value]} {
        set sigma [dict get $offsets slicer_offset,$corner rows slicer_offset_sigma_corners value]
    }
    set least ""
    set where ""
    foreach {frame run_corner} $runs {
        if {$run_corner ne $corner} continue
        dict for {seed values} [dict get $results $frame,$corner seeds] {
            if {$seed eq "nominal" || ![dict exists $values least_overdrive_mv]} continue
            set value [dict get $values least_overdrive_mv]
            if {$least eq "" || $value < $least} { set least $value; set where "$frame, seed $seed" }
        }
    }
    set three [expr {$sigma eq "" ? "**no figure**" : [format %.2f [expr {3 * $sigma}]]}]
    set left [expr {$sigma eq "" || $least eq "" ? "" : [format %.2f [expr {$least - 3 * $sigma}]]}]
    lappend margin_table [list $corner [expr {$sigma eq "" ? "**no figure**" : [format %.3f $sigma]}] $three \
        [expr {$least eq "" ? "no frame" : $least}] $where $left]
}

# runs of the full set left out, and the full set in words
proc pairs_sentence {pairs} {
    set by_frame [dict create]
    foreach {frame corner} $pairs { dict lappend by_frame $frame $corner }
    set parts {}
    dict for {frame corners} $by_frame { lappend parts "$frame at [record::series $corners]" }
    return [record::series $parts]
}
set omitted_table [list {Bench Corner Reason}]
foreach {frame corner} $omitted {
    lappend omitted_table [list $frame $corner $opt(-reason)]
}

set text ".. generated by runs/mismatch_frames.tcl (make mismatch-frames)

Mismatch frames
===============

The frames in CI run without mismatch, so the margin that the slicer's offset takes from the least overdrive is not seen there. These runs repeat the 9% frames under fixed-seed mismatch at the extreme corners, and sample the slicer's offset at the same corners, so that the least overdrive and three offset sigmas can be compared at one corner. Every run also holds the nominal frame (no mismatch) beside its seeds. Seed N is ngspice's seed N, so every run can be repeated exactly.

[record::views_sentence $views] $circuit
"
if {$trial} {
    append text "
This is a trial of the target on a reduced set ($opt(-seeds) seeds and $opt(-offset_samples) offset samples). It proves the commands and the table only. The full set ($full_seeds seeds of [pairs_sentence $full_runs], and $full_offset_samples offset samples at each corner) has not been run, and ``make mismatch-frames`` replaces this page with it.
"
}
append text "
Runs
----

Each line is one ``signoff sim`` command, run by ``make mismatch-frames`` into its own folder under ``$opt(-out)/``. CPU is user and system time of every ngspice run of the command and of the frame measurement, [record::minutes $total] in all.

[record::table $run_table]"
if {[llength $omitted]} {
    append text "
Not run
-------

These frames of the full set were not run for this page, so no figure of theirs stands here.

[record::table $omitted_table]"
}
append text "
Figures of each seed
--------------------

The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, and its chip is counted from the first chip after the preamble. Short pulses are dout pulses shorter than a quarter chip over the whole frame, carrier-off time and preamble included.

$seed_tables
Rows
----

The rows hold every sample, with the bounds of the whole-macro configuration. Their worst over the seeds is given as signoff judged it.[expr {"frame_fast_9_200mv" in $run_frames ? " The frame_fast_9_200mv rows are stretch rows." : ""}]

[record::table $row_table]
Margin and offset
-----------------

[record::table $margin_table]
"
record::finish mismatch_frames $opt(-doc) $text $misses "Every row was met at every corner." "tables are"
