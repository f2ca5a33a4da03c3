#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

set full_corners {slow_cold hot_rc_high}
set full_benches {frame_toggle_to_lp frame_toggle_to_fast}

array set opt [list -config runs/range_toggle.toml -out build/range_toggle -doc doc/range_toggle.rst -jobs 3 \
    -corners $full_corners -benches $full_benches]
foreach {key value} $argv {
    if {![info exists opt($key)]} { puts stderr "range_toggle: unknown option $key"; exit 2 }
    set opt($key) $value
}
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

set views {}
set total 0.0
set misses {}
set run_table [list {Direction Corner Netlists Command CPU}]
set figure_table [list {Direction Corner "lp at mid-rail (us)" Errors Chips "Pulse-width error (%)" "Least overdrive (mV)" "At chip" "Power (uW)"}]
set row_table [list {Row Corner Bound Figure Status}]
dict for {key result} $results {
    lassign [split $key ,] bench corner
    foreach view [dict get $result netlists] { if {$view ni $views} { lappend views $view } }
    set total [expr {$total + [dict get $result cpu]}]
    set direction [expr {[dict exists $about $bench] ? "$bench ([dict get $about $bench])" : $bench}]
    lappend run_table [list $direction $corner [join [dict get $result netlists] ", "] \
        "``[dict get $result command]``" [record::minutes [dict get $result cpu]]]

    set line [list $bench $corner]
    foreach name {lp_switch_us errors chips pwe_pct least_overdrive_mv least_overdrive_chip power_uw} {
        set value [expr {[dict exists $result figures $name] ? [dict get $result figures $name] : ""}]
        lappend line [expr {$value eq "" ? "**no figure**" : $value}]
    }
    lappend figure_table $line

    foreach row $rows {
        set name [dict get $row name]
        if {![string match $bench.* [dict get $row figure]]} continue
        if {![dict exists $result rows $name]} {
            record::fail "row $name printed no figure at $corner"
            lappend row_table [list $name $corner "" "" "**no figure**"]
            lappend misses "$name at $corner (no figure)"
            continue
        }
        set entry [dict get $result rows $name]
        set bound ""
        regexp {\(([^)]*)\)} [dict get $entry text] -> bound
        set status [dict get $entry status]
        set value [dict get $entry value]
        set value [expr {$value eq "" ? "no figure" : [string trim "[format %.4g $value] [dict get $entry unit]"]}]
        if {[dict get $entry verdict] ne "met"} {
            lappend misses "$name at $corner ($value, $status)"
            if {[dict get $entry verdict] eq "failed"} { record::fail "row $name at $corner: $status" }
            set status "**$status**"
        }
        lappend row_table [list $name $corner $bound $value $status]
    }
}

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

