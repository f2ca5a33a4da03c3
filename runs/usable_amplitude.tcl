#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

set full_seeds 10
set full_ranges {fast lp}
array set opt [record::options usable_amplitude [list -end least -config runs/amplitude.toml -out "" -doc "" \
    -sweep doc/amplitude_sweep.dat -sweep_lp doc/amplitude_sweep_lp.dat -jobs 3 -seeds $full_seeds \
    -amplitudes "" -ranges $full_ranges -corner "" -reason ""] $argv {-seeds 2}]
switch -- $opt(-end) {
    least { set full_amplitudes {100 150 200 300} }
    greatest { set full_amplitudes {1000 700 500 300} }
    default { puts stderr "usable_amplitude: -end is least or greatest, got '$opt(-end)'"; exit 2 }
}
set end $opt(-end)
if {$opt(-out) eq ""} { set opt(-out) build/${end}_amplitude }
if {$opt(-doc) eq ""} { set opt(-doc) doc/${end}_amplitude.rst }
if {$opt(-amplitudes) eq ""} { set opt(-amplitudes) [lsort -integer $full_amplitudes] }
foreach amplitude $opt(-amplitudes) {
    if {![string is integer -strict $amplitude] || $amplitude <= 0} {
        puts stderr "usable_amplitude: amplitudes are whole millivolts, got '$amplitude'"; exit 2
    }
}

# the amplitudes in the order tried: up from the least, down from the greatest
set amplitudes [lsort -integer -unique $opt(-amplitudes)]
if {$end eq "greatest"} { set amplitudes [lreverse $amplitudes] }
set ranges [lmap range $full_ranges { expr {$range in $opt(-ranges) ? $range : [continue]} }]
if {![llength $ranges] || [llength $ranges] != [llength [lsort -unique $opt(-ranges)]]} {
    puts stderr "usable_amplitude: -ranges takes fast, lp or both, got '$opt(-ranges)'"; exit 2
}
if {$opt(-corner) ne "" && [string trim $opt(-reason)] eq ""} {
    puts stderr "usable_amplitude: a corner named with -corner needs -reason, for the table"; exit 2
}

set known_benches [lmap table [record::tables $opt(-config) bench] { dict get $table name }]
set known_corners [lmap table [record::tables $opt(-config) corner] { dict get $table name }]
foreach range $ranges {
    foreach amplitude $amplitudes {
        set bench [record::frame_bench $range $amplitude]
        if {$bench ni $known_benches} { puts stderr "usable_amplitude: $opt(-config) has no bench $bench for $amplitude mV"; exit 2 }
    }
}
if {$opt(-corner) ne "" && $opt(-corner) ni $known_corners} {
    puts stderr "usable_amplitude: $opt(-config) has no corner $opt(-corner)"; exit 2
}

set criteria [dict create]
foreach range $ranges { dict set criteria $range [record::criterion $opt(-config) $range] }

# the corner of each range: the one of least overdrive at the first amplitude tried, in the sweep
set corners [dict create]
set corner_reasons [dict create]
foreach range $ranges {
    if {$opt(-corner) ne ""} {
        dict set corners $range $opt(-corner)
        dict set corner_reasons $range $opt(-reason)
        continue
    }
    set path [expr {$range eq "fast" ? $opt(-sweep) : $opt(-sweep_lp)}]
    set data [record::sweep_data $path]
    set corner [record::least_overdrive_corner $data [lindex $amplitudes 0] [dict get $criteria $range]]
    if {$corner eq ""} {
        record::fail "$path has no frame at [lindex $amplitudes 0] mV, so the corner of least overdrive is not known"
        continue
    }
    if {$corner ni $known_corners} { record::fail "$path names corner $corner, which $opt(-config) does not have"; continue }
    set values [dict get $data $corner [lindex $amplitudes 0]]
    dict set corners $range $corner
    dict set corner_reasons $range [expr {[dict exists $values least_overdrive_mv] && ![llength [record::unusable $values [dict get $criteria $range]]]
        ? "least overdrive at [lindex $amplitudes 0] mV in $path ([dict get $values least_overdrive_mv] mV)"
        : "the sweep's frame at [lindex $amplitudes 0] mV in $path was not usable there"}]
}

set names {errors chips pwe_pct short_pulses cdr_errors cdr_chips least_overdrive_mv least_overdrive_chip}
set circuit [record::circuit]

# each amplitude in turn, every range at its corner with the seeds, until one is usable in every range
set runs {}
set seed_figures [dict create]
set verdicts [dict create]
set found ""
foreach amplitude $amplitudes {
    set every 1
    foreach range $ranges {
        if {![dict exists $corners $range]} { set every 0; continue }
        set corner [dict get $corners $range]
        set bench [record::frame_bench $range $amplitude]
        set out [file join $opt(-out) $bench $corner]
        set result [record::sim [list signoff sim $opt(-config) $bench --corner $corner --samples $opt(-seeds) \
            -j $opt(-jobs) --out $out]]
        dict set result netlists [record::netlists $out]
        lappend runs [list $range $amplitude $bench $corner] $result

        # signoff runs the nominal frame only for a bench with rows of its own
        set folder [file join $out spec $bench]
        set seeds [dict create]
        if {[file exists [file join $folder $corner post.log]]} {
            dict set seeds nominal [record::log_figures [file join $folder $corner post.log] $names]
        }
        for {set seed 1} {$seed <= $opt(-seeds)} {incr seed} {
            dict set seeds $seed [record::log_figures [file join $folder ${corner}_sample_$seed post.log] $names]
        }
        set held 1
        dict for {seed values} $seeds {
            if {$seed ne "nominal" && [llength [record::unusable $values [dict get $criteria $range]]]} { set held 0 }
        }
        dict set seed_figures $range $amplitude $seeds
        dict set verdicts $range $amplitude $held
        if {!$held} { set every 0 }
    }
    if {$every} { set found $amplitude; break }
}

# tables
set listed {}
foreach {key result} $runs {
    lassign $key range amplitude bench corner
    lappend listed [list $bench $corner "nominal and $opt(-seeds) seeds"] $result
}
set summary [record::run_table {Bench Corner Runs} $listed]

set range_names {fast "Fast range" lp "Low-power range"}
set seed_tables ""
foreach range $ranges {
    if {![dict exists $seed_figures $range]} continue
    set table [list {"Amplitude (mV)" Seed Errors Chips "Pulse-width error (%)" "Short pulses" "Recovered-chip errors" "Chips compared" "Least overdrive (mV)" "At chip" Verdict}]
    dict for {amplitude seeds} [dict get $seed_figures $range] {
        dict for {seed values} $seeds {
            set line [list $amplitude $seed]
            foreach name $names { lappend line [expr {[dict exists $values $name] ? [dict get $values $name] : "**no figure**"}] }
            set unusable [record::unusable $values [dict get $criteria $range]]
            lappend line [expr {![llength $unusable] ? "usable" : "**[join $unusable {, }]**"}]
            lappend table $line
        }
    }
    set title "[dict get $range_names $range] at [dict get $corners $range]"
    append seed_tables "$title\n[string repeat ~ [string length $title]]\n\n[record::table $table]\n"
}

set corner_table [list {Range Corner Reason}]
foreach range $ranges {
    if {[dict exists $corners $range]} { lappend corner_table [list $range [dict get $corners $range] [dict get $corner_reasons $range]] }
}

set bounds {}
foreach item [dict get $criteria [lindex $ranges 0]] {
    lassign $item figure low high row
    lappend bounds "$figure [expr {$low ne "" && $high ne "" ? "from $low to $high" : ($low ne "" ? "at least $low" : "at most $high")}] ($row)"
}

# misses: no usable amplitude, and rows of the included configuration missed on the nominal runs
set misses {}
if {$found eq "" && [dict size $corners] == [llength $ranges]} {
    lappend misses "no amplitude of [record::series $amplitudes] mV was usable at every seed in [record::series $ranges]"
}
foreach {key result} $runs {
    lassign $key range amplitude bench corner
    dict for {name entry} [dict get $result rows] {
        if {[dict get $entry verdict] eq "met"} continue
        lappend misses "$name, nominal run of $bench at $corner ([dict get $entry status]: [dict get $entry text])"
        if {[dict get $entry verdict] eq "failed"} { record::fail "row $name: [dict get $entry status]" }
    }
}

set title [expr {$end eq "least" ? "Least amplitude under mismatch" : "Greatest amplitude under mismatch"}]
set direction [expr {$end eq "least" ? "upward from [lindex $amplitudes 0] mV" : "downward from [lindex $amplitudes 0] mV"}]
set text ".. generated by runs/usable_amplitude.tcl (make $end-amplitude)

$title
[string repeat = [string length $title]]

The amplitude sweep runs its frames without mismatch. Here the 9% frames of [expr {[llength $ranges] > 1 ? "both ranges" : "the [lindex $ranges 0] range"}], with the clock recovery co-simulated, run under $opt(-seeds) fixed mismatch seeds at the corner of least overdrive, $direction, until one amplitude is usable at every seed in every range. A frame is usable when it meets the bounds of the 300 mV frame's own rows: [record::series $bounds]. Seed N is ngspice's seed N, so every run can be repeated exactly. The amplitude is the carrier's high level at the pin, as in the sweep.

[record::views_sentence [dict get $summary views]] $circuit
"
if {$opt(-seeds) != $full_seeds || $ranges ne $full_ranges || $opt(-amplitudes) ne [lsort -integer $full_amplitudes]} {
    append text "
This is a trial on $opt(-seeds) seeds at [record::series $amplitudes] mV. It proves the commands and the tables only, and ``make $end-amplitude`` replaces this page with the run on $full_seeds seeds at [record::series [lsort -integer $full_amplitudes]] mV in both ranges.
"
}
append text "
[string totitle $end] amplitude
[string repeat - [string length "$end amplitude"]]

"
foreach range $ranges {
    if {![dict exists $seed_figures $range]} {
        append text "[dict get $range_names $range]: no seeds were run, because its corner could not be read. "
        continue
    }
    set tried [dict keys [dict get $seed_figures $range]]
    set good [lmap amplitude $tried { expr {[dict get $verdicts $range $amplitude] ? $amplitude : [continue]} }]
    set bad [lmap amplitude $tried { expr {[dict get $verdicts $range $amplitude] ? [continue] : $amplitude} }]
    append text "[dict get $range_names $range] at [dict get $corners $range]:"
    if {[llength $good]} { append text " every seed was usable at [record::series $good] mV" }
    if {[llength $good] && [llength $bad]} { append text ", and" }
    if {[llength $bad]} { append text " at least one seed was not usable at [record::series $bad] mV" }
    append text ". "
}
if {$found ne ""} {
    append text "The $end usable amplitude in [expr {[llength $ranges] > 1 ? "both ranges" : "the [lindex $ranges 0] range"}] is therefore $found mV."
    set untried [lrange $amplitudes [lsearch $amplitudes $found]+1 end]
    if {[llength $untried]} {
        append text " [record::series $untried] mV [expr {[llength $untried] > 1 ? "were" : "was"}] not run, because $found mV was usable first."
    }
} else {
    append text "No amplitude tried was usable at every seed in every range."
}
append text "

Corner
------

[record::table $corner_table]
Figures of each seed
--------------------

A nominal line is the run without mismatch of the same command, which signoff makes only for a bench with rows of its own (frame_fast_9 and frame_lp_9). It is shown for comparison and is no part of the verdict. The least overdrive is the least 20 ns mean of env less thr on each chip's side over the middle half of the counted chips, and its chip is counted from the first chip after the preamble. Short pulses are dout pulses shorter than a quarter chip over the whole frame. Recovered-chip errors count the chips of the clock recovery that differ from the sent ones or are missing.

$seed_tables
Runs
----

Each line is one ``signoff sim`` command, run by ``make $end-amplitude`` into its own folder under ``$opt(-out)/``. CPU is user and system time of every ngspice run of the command and of the frame measurement, [record::minutes [dict get $summary cpu]] in all.

[record::table [dict get $summary table]]
"
record::finish ${end}_amplitude $opt(-doc) $text $misses "Every seed was usable at $found mV in every range." "tables are"
