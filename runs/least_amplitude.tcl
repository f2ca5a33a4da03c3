#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

set full_amplitudes {100 150 200}
set full_corners {typical slow_cold fast_hot hot_rc_high}
set full_seeds 10

array set opt [record::options least_amplitude [list -config runs/least_amplitude.toml -out build/least_amplitude \
    -doc doc/least_amplitude.rst -jobs 3 -seeds $full_seeds -amplitudes $full_amplitudes -corners $full_corners] \
    $argv {-seeds 2}]
if {![llength $opt(-amplitudes)] || ![llength $opt(-corners)]} { puts stderr "least_amplitude: no amplitudes or corners"; exit 2 }

proc bench_of {amplitude} {
    return [expr {$amplitude == 300 ? "frame_fast_9" : "frame_fast_9_${amplitude}mv"}]
}

set known_benches [lmap table [record::tables $opt(-config) bench] { dict get $table name }]
set known_corners [lmap table [record::tables $opt(-config) corner] { dict get $table name }]
foreach amplitude $opt(-amplitudes) {
    if {[bench_of $amplitude] ni $known_benches} {
        puts stderr "least_amplitude: $opt(-config) has no bench [bench_of $amplitude] for $amplitude mV"; exit 2
    }
}
foreach corner $opt(-corners) {
    if {$corner ni $known_corners} { puts stderr "least_amplitude: $opt(-config) has no corner $corner"; exit 2 }
}

# sampled rows of each amplitude's bench, and their corners
set rows [record::tables $opt(-config) spec 0]
set row_corners [dict create]
foreach amplitude $opt(-amplitudes) {
    set corners {}
    foreach row $rows {
        if {![string match [bench_of $amplitude].* [dict get $row figure]] || ![dict exists $row samples]} continue
        foreach corner [regexp -all -inline {\w+} [dict get $row corners]] {
            if {$corner ni $corners} { lappend corners $corner }
        }
    }
    if {![llength $corners]} { puts stderr "least_amplitude: [bench_of $amplitude] has no sampled row in $opt(-config)"; exit 2 }
    dict set row_corners $amplitude $corners
}

set names {errors chips pwe_pct least_overdrive_mv least_overdrive_chip short_pulses}

proc frame_figures {folder} {
    return [record::log_figures [file join $folder post.log] $::names]
}

proc frame_met {values} {
    foreach name $::names { if {![dict exists $values $name]} { return 0 } }
    return [expr {[dict get $values errors] == 0 && [dict get $values chips] == 32}]
}

set circuit [record::circuit]
set runs {}

# nominal frames at the lowest amplitude, to find the corner of least overdrive
set lowest [lindex $opt(-amplitudes) 0]
set out [file join $opt(-out) nominal]
set nominal [record::sim [list signoff sim $opt(-config) [bench_of $lowest] --corner [join $opt(-corners) ,] \
    --samples 0 -j $opt(-jobs) --out $out]]
dict set nominal netlists [record::netlists $out]
dict set nominal label "nominal at every corner"
lappend runs [bench_of $lowest] $nominal
set nominal_figures [dict create]
set sampled ""
set least_nominal ""
foreach corner $opt(-corners) {
    set values [frame_figures [file join $out spec [bench_of $lowest] $corner]]
    dict set nominal_figures $corner $values
    if {![dict exists $values least_overdrive_mv]} continue
    set value [dict get $values least_overdrive_mv]
    if {$least_nominal eq "" || $value < $least_nominal} { set least_nominal $value; set sampled $corner }
}
if {$sampled eq ""} { record::fail "no nominal frame at $lowest mV printed its least overdrive" }

# seeds at every corner of the rows, the one of least overdrive first, each from the lowest
# amplitude up until every seed holds there
set sample_corners {}
if {$sampled ne ""} {
    set row_corners_lowest [dict get $row_corners $lowest]
    set sample_corners [concat [list $sampled] [lmap corner $row_corners_lowest { expr {$corner eq $sampled ? [continue] : $corner} }]]
}
set seed_figures [dict create]
set least_at [dict create]
set stopped [dict create]
foreach corner $sample_corners {
    foreach amplitude $opt(-amplitudes) {
        set bench [bench_of $amplitude]
        if {$corner ni [dict get $row_corners $amplitude]} {
            dict set stopped $corner $amplitude
            record::fail "$bench has no sampled row at $corner"
            break
        }
        set out [file join $opt(-out) $bench $corner]
        set result [record::sim [list signoff sim $opt(-config) $bench --corner $corner --samples $opt(-seeds) \
            -j $opt(-jobs) --out $out]]
        dict set result netlists [record::netlists $out]
        dict set result label "$opt(-seeds) seeds"
        dict set result corner $corner
        lappend runs $bench $result

        # the nominal run is there only when the bench has rows without mismatch
        set seeds [dict create]
        set folder [file join $out spec $bench]
        if {$amplitude == $lowest} {
            dict set seeds nominal [dict get $nominal_figures $corner]
        } elseif {[file exists [file join $folder $corner post.log]]} {
            dict set seeds nominal [frame_figures [file join $folder $corner]]
        }
        set every 1
        for {set seed 1} {$seed <= $opt(-seeds)} {incr seed} {
            set values [frame_figures [file join $folder ${corner}_sample_$seed]]
            dict set seeds $seed $values
            if {![frame_met $values]} { set every 0 }
        }
        dict set seed_figures $corner $amplitude $seeds
        if {$every} { dict set least_at $corner $amplitude; break }
    }
}

# the least amplitude holds at every sampled corner
set least ""
if {[llength $sample_corners] && [llength [dict keys $least_at]] == [llength $sample_corners]} {
    set least [tcl::mathfunc::max {*}[dict values $least_at]]
}

# views and runs
set listed {}
foreach {bench result} $runs {
    regexp -- {--corner (\S+)} [dict get $result command] -> corners
    lappend listed [list $bench [join [split $corners ,] ", "] [dict get $result label]] $result
}
set summary [record::run_table {Bench Corner Runs} $listed]
set run_table [dict get $summary table]
set views [dict get $summary views]
set total [dict get $summary cpu]

proc cell {values name} {
    return [expr {[dict exists $values $name] ? [dict get $values $name] : "**no figure**"}]
}

set corner_table [list {Corner Errors Chips "Least overdrive (mV)" "At chip" "Pulse-width error (%)" "Short pulses"}]
foreach corner $opt(-corners) {
    set values [dict get $nominal_figures $corner]
    set line [list $corner]
    foreach name {errors chips least_overdrive_mv least_overdrive_chip pwe_pct short_pulses} { lappend line [cell $values $name] }
    lappend corner_table $line
}

set seed_table [list {Corner "Amplitude (mV)" Seed Errors Chips "Least overdrive (mV)" "At chip" "Pulse-width error (%)" "Short pulses" Verdict}]
dict for {corner amplitudes} $seed_figures {
    dict for {amplitude seeds} $amplitudes {
    dict for {seed values} $seeds {
        set line [list $corner $amplitude $seed]
        foreach name {errors chips least_overdrive_mv least_overdrive_chip pwe_pct short_pulses} { lappend line [cell $values $name] }
        lappend line [expr {[frame_met $values] ? "met" : "**missed**"}]
        lappend seed_table $line
    }
    }
}

# sampled rows as signoff judged them, worst over the seeds
set misses {}
set seeded {}
foreach {bench result} $runs {
    if {[dict exists $result corner]} { lappend seeded $bench [dict get $result corner] $result }
}
set judged [record::row_table {Row Bench Corner Bound Worst Status} $seeded \
    [lmap row $rows { expr {[dict exists $row samples] ? $row : [continue]} }]]
set row_table [dict get $judged table]
set failed_rows [dict get $judged missed]

# rows of the included configurations, judged on the nominal runs, are listed only when missed
set shown [lmap row $rows { expr {[dict exists $row samples] ? [dict get $row name] : [continue]} }]
foreach {bench result} $runs {
    dict for {name entry} [dict get $result rows] {
        if {$name in $shown || [dict get $entry verdict] eq "met"} continue
        lappend misses "$name, nominal run of $bench ([dict get $entry status]: [dict get $entry text])"
        if {[dict get $entry verdict] eq "failed"} { record::fail "row $name: [dict get $entry status]" }
    }
}

# pulse-width error and short pulses are no part of the criterion, so their worst is set beside
# the bounds of the 300 mV frame
proc worst_sentence {name what unit} {
    set bound ""
    foreach row [record::tables $::opt(-config) spec] {
        if {[dict get $row figure] eq "frame_fast_9.$name" && [dict exists $row max] && ![dict exists $row samples]} {
            set bound [dict get $row max]
        }
    }
    set worst [dict create]
    dict for {corner amplitudes} $::seed_figures {
        dict for {amplitude seeds} $amplitudes {
            dict for {seed values} $seeds {
                if {$seed eq "nominal" || ![dict exists $values $name]} continue
                set value [dict get $values $name]
                if {![dict exists $worst $amplitude] || $value > [lindex [dict get $worst $amplitude] 0]} {
                    dict set worst $amplitude [list $value $corner $seed]
                }
            }
        }
    }
    set parts {}
    foreach amplitude [lsort -integer [dict keys $worst]] {
        lassign [dict get $worst $amplitude] value corner seed
        lappend parts "$value$unit at $amplitude mV ($corner, seed $seed)"
    }
    if {![llength $parts]} return
    return "$what [record::series $parts][expr {$bound eq "" ? "" : ", against the $bound$unit that frame_fast_9's row holds at 300 mV"}]"
}
set worst_parts {}
foreach {name what unit} {pwe_pct "the worst pulse-width error was" % short_pulses "the most short pulses in one frame were" ""} {
    set part [worst_sentence $name $what $unit]
    if {$part ne ""} { lappend worst_parts $part }
}

if {[llength $sample_corners] && $least eq ""} {
    lappend misses "no amplitude of [record::series $opt(-amplitudes)] mV held every seed at every sampled corner"
}

set text ".. generated by runs/least_amplitude.tcl (make least-amplitude)

Least amplitude under mismatch
==============================

The amplitude sweep runs frame_fast_9's frame without mismatch, so its lowest clean amplitude says nothing of a part whose slicer offset opposes the least overdrive. Here the same frame (fast range, 9% index, 32 counted chips) is run at the low amplitudes under fixed-seed mismatch, at the corner where the nominal frame's least overdrive is smallest and at the other corners of its sampled rows. An amplitude holds at a corner when every one of $opt(-seeds) seeds gives zero errors and counts all 32 chips. Seed N is ngspice's seed N, so every run can be repeated exactly. The amplitude is the carrier's high level at the pin, as in the sweep.

[record::views_sentence $views] $circuit
"
if {$opt(-seeds) != $full_seeds} {
    append text "
This is a trial on $opt(-seeds) seeds. It proves the commands and the tables only, and ``make least-amplitude`` replaces this page with the run on $full_seeds seeds.
"
}
append text "
Least amplitude
---------------

"
foreach corner $sample_corners {
    set tried [dict keys [expr {[dict exists $seed_figures $corner] ? [dict get $seed_figures $corner] : {}}]]
    set failed [lmap amplitude $tried { expr {[dict exists $least_at $corner] && $amplitude == [dict get $least_at $corner] ? [continue] : $amplitude} }]
    if {[dict exists $least_at $corner]} {
        append text "At $corner, [dict get $least_at $corner] mV is the least amplitude that held at every seed."
    } elseif {[dict exists $stopped $corner]} {
        append text "At $corner, the seeds were not run from [dict get $stopped $corner] mV up, because its bench has no sampled row there."
    } else {
        append text "At $corner, no amplitude of [record::series $opt(-amplitudes)] mV held at every seed."
    }
    if {[llength $failed]} { append text " At [record::series $failed] mV at least one seed there lost chips." }
    append text " "
}
if {$least ne ""} {
    append text "The least amplitude over mismatch is therefore $least mV."
    set untried [lmap amplitude $opt(-amplitudes) { expr {$amplitude > $least ? $amplitude : [continue]} }]
    if {[llength $untried]} {
        append text " [record::series $untried] mV [expr {[llength $untried] > 1 ? "were" : "was"}] not run, because a lower amplitude already held."
    }
} elseif {![llength $sample_corners]} {
    append text "The corner of least overdrive could not be found, so no seeds were run."
}
if {[llength $worst_parts]} {
    append text "\n\nPulse-width error and short pulses are no part of the criterion. Over the seeds, [join $worst_parts {, and }]."
}
append text "

Corner of least overdrive
-------------------------

The nominal frame (no mismatch) at $lowest mV was run at every corner. The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, and its chip is counted from the first chip after the preamble. Short pulses are dout pulses shorter than a quarter chip over the whole frame. The seeds are run first at the corner with the smallest least overdrive[expr {$sampled eq "" ? "" : " ($sampled)"}][expr {[llength $sample_corners] > 1 ? ", then at the other corners of the sampled rows ([record::series [lrange $sample_corners 1 end]])" : ""}].

[record::table $corner_table]
Figures of each seed
--------------------

The nominal lines at $lowest mV are the runs of the table above. A seed is met when it has zero errors and counts all 32 chips.

[record::table $seed_table]
Rows
----

The sampled rows hold every seed. Their worst over the seeds is given as signoff judged it. A row missed below the least amplitude is the finding itself, not a failure of the run.

[record::table $row_table]
Runs
----

Each line is one ``signoff sim`` command, run by ``make least-amplitude`` into its own folder under ``$opt(-out)/``. CPU is user and system time of every ngspice run of the command and of the frame measurement, [record::minutes $total] in all.

[record::table $run_table]
"
if {[llength $failed_rows]} {
    append text "The sampled rows missed were:\n\n"
    foreach miss $failed_rows { append text "- $miss\n" }
    append text \n
}
record::finish least_amplitude $opt(-doc) $text $misses "Every seed held at $least mV at every sampled corner." "tables are"
