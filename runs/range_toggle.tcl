#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

set full_corners {slow_cold hot_rc_high}
set full_benches {frame_toggle_to_lp frame_toggle_to_fast}

array set opt [record::options range_toggle [list -config runs/range_toggle.toml -out build/range_toggle \
    -doc doc/range_toggle.rst -jobs 3 -corners $full_corners -benches $full_benches] $argv]
if {![llength $opt(-corners)] || ![llength $opt(-benches)]} { puts stderr "range_toggle: no corners or benches"; exit 2 }

set rows [record::tables $opt(-config) spec 0]
set figures {errors chips pwe_pct power_uw least_overdrive_mv least_overdrive_chip}
set about {
    frame_toggle_to_lp "fast to low-power, into frame_lp_9's frame"
    frame_toggle_to_fast "low-power to fast, into frame_fast_9's frame"
}

# one command for each direction and corner
set results [dict create]
foreach bench $opt(-benches) {
    foreach corner $opt(-corners) {
        set out [file join $opt(-out) $bench $corner]
        set result [record::sim [list signoff sim $opt(-config) $bench --corner $corner -j $opt(-jobs) --out $out]]
        dict set result netlists [record::netlists $out]
        dict set result figures [record::log_figures [file join $out spec $bench $corner post.log] $figures]
        dict set result figures lp_switch_us [record::bench_figure $result $bench lp_switch_us]
        dict set results $bench,$corner $result
    }
}

set listed {}
set judged_runs {}
set figure_table [list {Direction Corner "lp at mid-rail (us)" Errors Chips "Pulse-width error (%)" "Least overdrive (mV)" "At chip" "Power (uW)"}]
dict for {key result} $results {
    lassign [split $key ,] bench corner
    set direction [expr {[dict exists $about $bench] ? "$bench ([dict get $about $bench])" : $bench}]
    lappend listed [list $direction $corner] $result
    lappend judged_runs $bench $corner $result

    set line [list $bench $corner]
    foreach name {lp_switch_us errors chips pwe_pct least_overdrive_mv least_overdrive_chip power_uw} {
        set value [expr {[dict exists $result figures $name] ? [dict get $result figures $name] : ""}]
        lappend line [expr {$value eq "" ? "**no figure**" : $value}]
    }
    lappend figure_table $line
}
set summary [record::run_table {Direction Corner} $listed]
set run_table [dict get $summary table]
set views [dict get $summary views]
set total [dict get $summary cpu]
set judged [record::row_table {Row Corner Bound Figure Status} $judged_runs $rows]
set row_table [dict get $judged table]
set misses [dict get $judged unmet]

# rows of the included configuration are listed only when missed
set shown [lmap row $rows { dict get $row name }]
dict for {key result} $results {
    lassign [split $key ,] bench corner
    dict for {name entry} [dict get $result rows] {
        if {$name in $shown || [dict get $entry verdict] eq "met"} continue
        lappend misses "$name at $corner ([dict get $entry status]: [dict get $entry text])"
        if {[dict get $entry verdict] eq "failed"} { record::fail "row $name at $corner: [dict get $entry status]" }
    }
}

set trial [expr {[lsort $opt(-corners)] ne [lsort $full_corners] || [lsort $opt(-benches)] ne [lsort $full_benches]}]

set text "Range toggle
============

A change of range switches only the slicer's tail and second-stage sinks, and both averagers stay charged, so a frame that follows a change of lp must be received like any other. These runs toggle lp through its 10 kohm driver 1 us before the carrier turns on, with a 20 ns edge, in both directions. Raising lp leads into the 9% low-power frame of frame_lp_9, and lowering it leads into the 9% fast frame of frame_fast_9. They run at slow_cold, for headroom, and at hot_rc_high, where the averager is slowest and the preamble leaves the most residue. Zero errors are expected, and the least overdrive is held to the frame rows' bound.

[record::views_sentence $views]
"
if {$trial} {
    append text "
This is a trial of the target on one run ([join $opt(-benches) {, }] at [join $opt(-corners) {, }]). It proves the decks, the commands and the table only. The other runs (both directions at slow_cold and hot_rc_high) have not been made, and ``make range-toggle`` replaces this page with all of them.
"
}
append text "
Runs
----

Each line is one ``signoff sim`` command, run by ``make range-toggle`` into its own folder under ``$opt(-out)/``. CPU is user and system time of the ngspice run and of the frame measurement, [record::minutes $total] in all.

[record::table $run_table]
Figures
-------

The time at which lp crossed mid-rail is read from each run, so that a run in which the pin did not move cannot pass for a toggle. The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, and its chip is counted from the first chip after the preamble.

[record::table $figure_table]
Rows
----

[record::table $row_table]
"
record::finish range_toggle $opt(-doc) $text $misses "Every row was met." "tables are"

