#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

set full_amplitudes {100 150 200 300 500 700 1000}
set full_corners {typical slow_cold fast_hot hot_rc_high}
set full_ranges {fast lp}

array set opt [record::options amplitude_sweep [list -config runs/amplitude.toml -out build/amplitude \
    -doc doc/amplitude_sweep.rst -data doc/amplitude_sweep.dat -data_lp doc/amplitude_sweep_lp.dat -jobs 3 \
    -amplitudes $full_amplitudes -corners $full_corners -ranges $full_ranges] $argv]
if {![llength $opt(-amplitudes)] || ![llength $opt(-corners)]} { puts stderr "amplitude_sweep: no amplitudes or corners"; exit 2 }
foreach range $opt(-ranges) {
    if {$range ni $full_ranges} { puts stderr "amplitude_sweep: no range $range"; exit 2 }
}
if {![llength $opt(-ranges)]} { puts stderr "amplitude_sweep: no range"; exit 2 }
set ranges [lmap range $full_ranges { expr {$range in $opt(-ranges) ? $range : [continue]} }]

set known_benches [lmap table [record::tables $opt(-config) bench] { dict get $table name }]
set known_corners [lmap table [record::tables $opt(-config) corner] { dict get $table name }]
foreach range $ranges {
    foreach amplitude $opt(-amplitudes) {
        set bench [record::frame_bench $range $amplitude]
        if {$bench ni $known_benches} { puts stderr "amplitude_sweep: $opt(-config) has no bench $bench for $amplitude mV"; exit 2 }
    }
}
foreach corner $opt(-corners) {
    if {$corner ni $known_corners} { puts stderr "amplitude_sweep: $opt(-config) has no corner $corner"; exit 2 }
}

# the usable frame, and the budget of the 300 mV frames' least overdrive, from their rows
set criteria [dict create]
foreach range $ranges { dict set criteria $range [record::criterion $opt(-config) $range] }
set budget ""
foreach row [record::tables $opt(-config) spec] {
    if {[dict get $row figure] eq "frame_fast_9.least_overdrive_mv" && [dict exists $row min]} {
        set budget [dict get $row min]
    }
}
if {![string is double -strict $budget]} { puts stderr "amplitude_sweep: no least-overdrive row of frame_fast_9"; exit 2 }

set circuit [record::circuit]

# one command, so that the jobs stay busy over every frame
set benches {}
foreach range $ranges {
    foreach amplitude $opt(-amplitudes) { lappend benches [record::frame_bench $range $amplitude] }
}
set result [record::sim [concat [list signoff sim $opt(-config)] $benches \
    [list --corner [join $opt(-corners) ,] -j $opt(-jobs) --out $opt(-out)]]]
set views [record::netlists $opt(-out)]

# figures of each frame, and its verdict
set names {errors chips pwe_pct short_pulses cdr_errors cdr_chips least_overdrive_mv least_overdrive_chip}
set figures [dict create]
set misses {}
set passed [dict create]
foreach range $ranges {
    foreach amplitude $opt(-amplitudes) {
        set bench [record::frame_bench $range $amplitude]
        foreach corner $opt(-corners) {
            set values [record::log_figures [file join $opt(-out) spec $bench $corner post.log] $names]
            dict set figures $range $amplitude $corner $values
            set unusable [record::unusable $values [dict get $criteria $range]]
            dict set passed $range $amplitude $corner [expr {![llength $unusable]}]
            if {[llength $unusable]} { lappend misses "$amplitude mV ($bench) at $corner: [join $unusable {, }]" }
        }
    }
}

# rows of the included configuration are listed only when missed
dict for {name entry} [dict get $result rows] {
    if {[dict get $entry verdict] eq "met"} continue
    lappend misses "row $name ([dict get $entry status]: [dict get $entry text])"
    if {[dict get $entry verdict] eq "failed"} { record::fail "row $name: [dict get $entry status]" }
}

# usable amplitudes at every corner, and those that also hold the overdrive budget
set usable [dict create]
set held [dict create]
foreach range $ranges {
    dict set usable $range {}
    dict set held $range {}
    foreach amplitude $opt(-amplitudes) {
        set every 1
        set least ""
        foreach corner $opt(-corners) {
            if {![dict get $passed $range $amplitude $corner]} { set every 0; continue }
            set value [dict get $figures $range $amplitude $corner least_overdrive_mv]
            if {$least eq "" || $value < $least} { set least $value }
        }
        if {$every} {
            dict lappend usable $range $amplitude
            if {$least >= $budget} { dict lappend held $range $amplitude }
        }
    }
}
set both [lmap amplitude $opt(-amplitudes) {
    expr {[llength [lmap range $ranges { expr {$amplitude in [dict get $usable $range] ? $range : [continue]} }]] == [llength $ranges] ? $amplitude : [continue]}
}]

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

set trial [expr {$opt(-amplitudes) ne [lsort -integer $full_amplitudes] || [lsort $opt(-corners)] ne [lsort $full_corners]
    || $ranges ne $full_ranges}]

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

set range_names {fast "Fast range" lp "Low-power range"}

# figures tables, one a range
set tables ""
foreach range $ranges {
    set table [list {"Amplitude (mV)" Bench Corner Errors Chips "Pulse-width error (%)" "Short pulses" "Recovered-chip errors" "Chips compared" "Least overdrive (mV)" "At chip" "Analysis (s)" Verdict}]
    foreach amplitude $opt(-amplitudes) {
        set bench [record::frame_bench $range $amplitude]
        foreach corner $opt(-corners) {
            set values [dict get $figures $range $amplitude $corner]
            set line [list $amplitude $bench $corner]
            foreach name {errors chips pwe_pct short_pulses cdr_errors cdr_chips least_overdrive_mv least_overdrive_chip} {
                lappend line [expr {[dict exists $values $name] ? [dict get $values $name] : "**no figure**"}]
            }
            set seconds [analysis_seconds [file join $opt(-out) spec $bench $corner run.log]]
            lappend line [expr {$seconds eq "" ? "not printed" : $seconds}]
            lappend line [expr {[dict get $passed $range $amplitude $corner] ? "usable" : "**not usable**"}]
            lappend table $line
        }
    }
    set title [dict get $range_names $range]
    append tables "$title\n[string repeat ~ [string length $title]]\n\n[record::table $table]\n"
}

# plain figures for the plot, one file a range and one block a corner
set extracted [lmap view $views { expr {[lindex $view 1] eq "extracted" ? [lindex $view 0] : [continue]} }]
set schematic [lmap view $views { expr {[lindex $view 1] eq "schematic" ? [lindex $view 0] : [continue]} }]
set view_text [expr {[llength $extracted] ? "[record::series $extracted] extracted" : "every block from its schematic"}]
if {[llength $extracted] && [llength $schematic]} { append view_text ", other blocks from their schematics" }
set columns {errors chips least_overdrive_mv least_overdrive_chip pwe_pct short_pulses cdr_errors cdr_chips}
foreach range $ranges {
    set path [expr {$range eq "fast" ? $opt(-data) : $opt(-data_lp)}]
    set data "# generated by runs/amplitude_sweep.tcl from the run in $opt(-out)[expr {$trial ? ", a trial" : ""}]\n"
    append data "# $view_text\n"
    append data "# frame_${range}_9's frame at each pin amplitude in mV, NaN where a run printed no figure\n"
    foreach corner $opt(-corners) {
        if {$corner ne [lindex $opt(-corners) 0]} { append data "\n\n" }
        append data "$corner $columns\n"
        foreach amplitude $opt(-amplitudes) {
            set values [dict get $figures $range $amplitude $corner]
            set line $amplitude
            foreach name $columns {
                lappend line [if {[dict exists $values $name]} { dict get $values $name } else { string cat NaN }]
            }
            append data [join $line " "] \n
        }
    }
    record::write $path $data
}

# the criterion in words, from the rows
set bounds {}
foreach item [dict get $criteria [lindex $ranges 0]] {
    lassign $item figure low high row
    lappend bounds "$figure [expr {$low ne "" && $high ne "" ? "from $low to $high" : ($low ne "" ? "at least $low" : "at most $high")}] ($row)"
}

set text ".. generated by runs/amplitude_sweep.tcl (make amplitude-sweep)

Amplitude sweep
===============

The specification states its frames at 300 mV at the pin. This sweep runs the 9% frames of [expr {[llength $ranges] > 1 ? "both ranges" : "the [lindex $ranges 0] range"}] (the preamble, then 32 counted chips in the fast range and 16 in the low-power range) at [record::series $opt(-amplitudes)] mV at the pin, at [record::series $opt(-corners)], without mismatch. The clock recovery is co-simulated in every frame. The amplitude is the carrier's high level at the pin. At 300 mV the frames are frame_fast_9 and frame_lp_9 of the whole-macro configuration, and the other amplitudes are copies of them with only the level changed.

[record::views_sentence $views] $circuit The least and greatest usable amplitudes under mismatch are found separately (Least amplitude under mismatch, Greatest amplitude under mismatch).
"
if {$trial} {
    append text "
This is a trial of the target on a reduced set. It proves the decks, the command and the table only. The full sweep ([record::series $full_amplitudes] mV in both ranges at [record::series $full_corners]) has not been run, and ``make amplitude-sweep`` replaces this page with it.
"
}
append text "
Input range
-----------

A frame is usable when it meets the bounds of the 300 mV frame's own rows: [record::series $bounds]. The low-power frame's chips are held to 16 by its own row.

"
foreach range $ranges {
    append text "[dict get $range_names $range]. [range_sentence [dict get $usable $range] $opt(-amplitudes) "gave a usable frame at every corner"] [edge_sentence [dict get $usable $range] $opt(-amplitudes)] [range_sentence [dict get $held $range] $opt(-amplitudes) "also held a least overdrive of at least $budget mV at every corner, the budget of the 300 mV rows for three offset sigmas"]\n\n"
}
if {[llength $ranges] > 1} {
    append text "[range_sentence $both $opt(-amplitudes) "gave usable frames in both ranges at every corner"]\n\n"
}
append text "Run
---

The sweep is one ``signoff sim`` command, run by ``make amplitude-sweep`` into ``$opt(-out)/`` on $opt(-jobs) [expr {$opt(-jobs) == 1 ? "job" : "jobs"}]:

.. code-block:: sh

   [dict get $result command]

Its CPU time, user and system of every ngspice run and frame measurement, was [record::minutes [dict get $result cpu]]. The tables give each run's transient analysis time as ngspice printed it.

Figures without mismatch
------------------------

The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, so a negative value puts env on the wrong side of thr. Its chip is counted from the first chip after the preamble. Short pulses are dout pulses shorter than a quarter chip over the whole frame. Recovered-chip errors count the chips of the clock recovery that differ from the sent ones or are missing.

$tables
The figures are also written to ``$opt(-data)`` and ``$opt(-data_lp)``, from the first of which ``make plots`` draws the errors and the least overdrive of the fast range against the amplitude.

.. image:: amplitude_sweep.png

"
record::finish amplitude_sweep $opt(-doc) $text $misses "Every frame was usable." "figures are"
