#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

set full_amplitudes {100 150 200 300 500 700 1000}
set full_corners {typical slow_cold fast_hot hot_rc_high}

array set opt [record::options amplitude_sweep [list -config runs/amplitude.toml -out build/amplitude \
    -doc doc/amplitude_sweep.rst -data doc/amplitude_sweep.dat -jobs 3 -amplitudes $full_amplitudes \
    -corners $full_corners] $argv]
if {![llength $opt(-amplitudes)] || ![llength $opt(-corners)]} { puts stderr "amplitude_sweep: no amplitudes or corners"; exit 2 }

# 300 mV is the sign-off frame itself, the others its copies at other amplitudes
proc bench_of {amplitude} {
    return [expr {$amplitude == 300 ? "frame_fast_9" : "frame_fast_9_${amplitude}mv"}]
}

set known_benches [lmap table [record::tables $opt(-config) bench] { dict get $table name }]
set known_corners [lmap table [record::tables $opt(-config) corner] { dict get $table name }]
foreach amplitude $opt(-amplitudes) {
    if {[bench_of $amplitude] ni $known_benches} {
        puts stderr "amplitude_sweep: $opt(-config) has no bench [bench_of $amplitude] for $amplitude mV"; exit 2
    }
}
foreach corner $opt(-corners) {
    if {$corner ni $known_corners} { puts stderr "amplitude_sweep: $opt(-config) has no corner $corner"; exit 2 }
}

# the budget of the 300 mV frame's least overdrive, from its row
set budget ""
foreach row [record::tables $opt(-config) spec] {
    if {[dict get $row figure] eq "frame_fast_9.least_overdrive_mv" && [dict exists $row min]} {
        set budget [dict get $row min]
    }
}
if {![string is double -strict $budget]} { puts stderr "amplitude_sweep: no least-overdrive row of frame_fast_9"; exit 2 }

set circuit [record::circuit]

# one command, so that the three jobs stay busy over every frame
set benches [lmap amplitude $opt(-amplitudes) { bench_of $amplitude }]
set result [record::sim [concat [list signoff sim $opt(-config)] $benches \
    [list --corner [join $opt(-corners) ,] -j $opt(-jobs) --out $opt(-out)]]]
set views [record::netlists $opt(-out)]

# figures of each frame, and its verdict: zero errors in every counted chip
set names {errors chips pwe_pct least_overdrive_mv least_overdrive_chip}
set figures [dict create]
set misses {}
set passed [dict create]
foreach amplitude $opt(-amplitudes) {
    set bench [bench_of $amplitude]
    foreach corner $opt(-corners) {
        set values [record::log_figures [file join $opt(-out) spec $bench $corner post.log] $names]
        dict set figures $amplitude $corner $values
        set complete [expr {[llength [dict keys $values]] == [llength $names]}]
        set met [expr {$complete && [dict get $values errors] == 0 && [dict get $values chips] == 32}]
        dict set passed $amplitude $corner $met
        if {!$complete} {
            lappend misses "$amplitude mV ($bench) at $corner: no figures"
        } elseif {!$met} {
            lappend misses "$amplitude mV ($bench) at $corner: [dict get $values errors] errors in [dict get $values chips] chips"
        }
    }
}

# rows of the included configuration are listed only when missed
dict for {name entry} [dict get $result rows] {
    if {[dict get $entry verdict] eq "met"} continue
    lappend misses "row $name ([dict get $entry status]: [dict get $entry text])"
    if {[dict get $entry verdict] eq "failed"} { record::fail "row $name: [dict get $entry status]" }
}

# zero-error amplitudes at every corner, and those that also hold the overdrive budget
set clean {}
set held {}
foreach amplitude $opt(-amplitudes) {
    set every 1
    set least ""
    foreach corner $opt(-corners) {
        if {![dict get $passed $amplitude $corner]} { set every 0; continue }
        set value [dict get $figures $amplitude $corner least_overdrive_mv]
        if {$least eq "" || $value < $least} { set least $value }
    }
    if {$every} {
        lappend clean $amplitude
        if {$least >= $budget} { lappend held $amplitude }
    }
}

proc range_sentence {amplitudes swept what} {
    if {![llength $amplitudes]} { return "No swept amplitude $what." }
    set low [lindex $amplitudes 0]
    set high [lindex $amplitudes end]
    set inside [lmap amplitude $swept { expr {$amplitude > $low && $amplitude < $high && $amplitude ni $amplitudes ? $amplitude : [continue]} }]
    if {$low == $high} {
        set text "Only $low mV $what."
    } else {
        set text "From $low to $high mV, the sweep's amplitudes $what."
    }
    if {[llength $inside]} { append text " [record::series $inside] mV inside that span did not." }
    return $text
}

proc edge_sentence {amplitudes swept} {
    if {![llength $amplitudes]} return
    set below [lmap amplitude $swept { expr {$amplitude < [lindex $amplitudes 0] ? $amplitude : [continue]} }]
    set above [lmap amplitude $swept { expr {$amplitude > [lindex $amplitudes end] ? $amplitude : [continue]} }]
    set text ""
    if {[llength $below]} {
        append text "The lower edge lies between [lindex $below end] and [lindex $amplitudes 0] mV."
    } else {
        append text "The lower edge was not reached at [lindex $amplitudes 0] mV."
    }
    if {[llength $above]} {
        append text " The upper edge lies between [lindex $amplitudes end] and [lindex $above 0] mV."
    } else {
        append text " The upper edge was not reached at [lindex $amplitudes end] mV."
    }
    return $text
}

set trial [expr {$opt(-amplitudes) ne [lsort -integer $full_amplitudes] || [lsort $opt(-corners)] ne [lsort $full_corners]}]

# ngspice's own analysis time of one run, shown beside its figures
proc analysis_seconds {path} {
    if {[catch {open $path r} in]} { return "" }
    set seconds ""
    while {[gets $in line] >= 0} {
        regexp {^Total analysis time \(seconds\) = (\S+)} [string trim $line] -> seconds
    }
    close $in
    return [expr {[string is double -strict $seconds] ? [format %.0f $seconds] : ""}]
}

# figures table
set table [list {"Amplitude (mV)" Bench Corner Errors Chips "Least overdrive (mV)" "At chip" "Pulse-width error (%)" "Analysis (s)" Verdict}]
foreach amplitude $opt(-amplitudes) {
    foreach corner $opt(-corners) {
        set values [dict get $figures $amplitude $corner]
        set line [list $amplitude [bench_of $amplitude] $corner]
        foreach name {errors chips least_overdrive_mv least_overdrive_chip pwe_pct} {
            lappend line [expr {[dict exists $values $name] ? [dict get $values $name] : "**no figure**"}]
        }
        set seconds [analysis_seconds [file join $opt(-out) spec [bench_of $amplitude] $corner run.log]]
        lappend line [expr {$seconds eq "" ? "not printed" : $seconds}]
        lappend line [expr {[dict get $passed $amplitude $corner] ? "met" : "**missed**"}]
        lappend table $line
    }
}

# plain figures for the plot, one block a corner
set extracted [lmap view $views { expr {[lindex $view 1] eq "extracted" ? [lindex $view 0] : [continue]} }]
set schematic [lmap view $views { expr {[lindex $view 1] eq "schematic" ? [lindex $view 0] : [continue]} }]
set view_text [expr {[llength $extracted] ? "[record::series $extracted] extracted" : "every block from its schematic"}]
if {[llength $extracted] && [llength $schematic]} { append view_text ", other blocks from their schematics" }
set data "# generated by runs/amplitude_sweep.tcl from the run in $opt(-out)[expr {$trial ? ", a trial" : ""}]\n"
append data "# $view_text\n"
append data "# frame_fast_9's frame at each pin amplitude in mV, NaN where a run printed no figure\n"
foreach corner $opt(-corners) {
    if {$corner ne [lindex $opt(-corners) 0]} { append data "\n\n" }
    append data "$corner errors chips least_overdrive_mv least_overdrive_chip pwe_pct\n"
    foreach amplitude $opt(-amplitudes) {
        set values [dict get $figures $amplitude $corner]
        set line $amplitude
        foreach name {errors chips least_overdrive_mv least_overdrive_chip pwe_pct} {
            lappend line [if {[dict exists $values $name]} { dict get $values $name } else { string cat NaN }]
        }
        append data [join $line " "] \n
    }
}
record::write $opt(-data) $data

set text ".. generated by runs/amplitude_sweep.tcl (make amplitude-sweep)

Amplitude sweep
===============

The specification states its frames at 300 mV at the pin and holds 200 mV as a stretch case. This sweep runs frame_fast_9's frame (fast range, 9% index, the preamble and the 32 counted chips of every fast frame) at [record::series $opt(-amplitudes)] mV at the pin, at [record::series $opt(-corners)], without mismatch. The amplitude is the carrier's high level at the pin, where the 50 ohm source is scaled by an ac run of each deck to deliver it. At 300 and 200 mV the frames are frame_fast_9 and frame_fast_9_200mv of the whole-macro configuration, and the other amplitudes are copies of frame_fast_9 with only the level changed.

[record::views_sentence $views] $circuit The least amplitude under mismatch is found separately (Least amplitude under mismatch).
"
if {$trial} {
    append text "
This is a trial of the target on a reduced set. It proves the decks, the command and the table only. The full sweep ([record::series $full_amplitudes] mV at [record::series $full_corners]) has not been run, and ``make amplitude-sweep`` replaces this page with it.
"
}
append text "
Input range
-----------

[range_sentence $clean $opt(-amplitudes) "gave zero errors in 32 counted chips at every corner"] [edge_sentence $clean $opt(-amplitudes)]

[range_sentence $held $opt(-amplitudes) "also held a least overdrive of at least $budget mV at every corner, the budget of the 300 mV frame's row for three offset sigmas"]

Run
---

The sweep is one ``signoff sim`` command, run by ``make amplitude-sweep`` into ``$opt(-out)/`` on $opt(-jobs) jobs:

.. code-block:: sh

   [dict get $result command]

Its CPU time, user and system of every ngspice run and frame measurement, was [record::minutes [dict get $result cpu]]. The table gives each run's transient analysis time as ngspice printed it.

Figures without mismatch
------------------------

A frame is met when it has zero errors and counts all 32 chips. The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, so a negative value puts env on the wrong side of thr. Its chip is counted from the first chip after the preamble.

[record::table $table]
The figures are also written to ``$opt(-data)``, from which ``make plots`` draws the errors and the least overdrive against the amplitude.

.. image:: amplitude_sweep.png

"
record::finish amplitude_sweep $opt(-doc) $text $misses "Every frame was met." "figures are"
