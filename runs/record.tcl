# running signoff sim for the recorded runs and reading what it prints

namespace eval record {
    variable tick [exec getconf CLK_TCK]
    variable failures {}
}

# a failure of the run itself (crash, missing figure, unparsed line), kept for the table
proc record::fail {message} {
    variable failures
    lappend failures $message
    puts stderr "record: $message"
}

# cpu seconds of the waited-for children of this process, ngspice included
proc record::child_cpu {} {
    variable tick
    set in [open /proc/self/stat r]
    set stat [read $in]
    close $in
    set fields [regexp -all -inline {\S+} [string range $stat [string last ) $stat]+1 end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($tick)}]
}

# keys of each [[corner]] or [[spec]] table of a configuration, and of its includes unless told
proc record::tables {config kind {follow 1}} {
    set in [open $config r]
    set text [read $in]
    close $in
    set result {}
    set inside 0
    set table ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$table eq "" && [regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            if {$follow} { set result [concat $result [record::tables $included $kind]] }
            continue
        }
        if {[regexp {^\[\[?(\w+)\]\]?$} $line -> table]} {
            if {$inside} { lappend result $current }
            set inside [expr {$table eq $kind}]
            set current [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} continue
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        }
    }
    if {$inside} { lappend result $current }
    return $result
}

# runs one signoff sim command; returns a dict of its exit code, cpu seconds, rows,
# bench lines and the view, and records every failure of the run
proc record::sim {command} {
    puts "running: $command"
    set before [record::child_cpu]
    set code [catch {exec {*}$command 2>@1} output options]
    set cpu [expr {[record::child_cpu] - $before}]
    set exit_code 0
    if {$code} {
        set status [dict get $options -errorcode]
        set exit_code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        if {$exit_code > 0} { regsub {\n?child process exited abnormally$} $output "" output }
    }
    set rows [dict create]
    set benches [dict create]
    set view ""
    set out ""
    foreach line [split $output \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name status rest]} {
            set value ""; set unit ""
            # a figure without a unit (a count) is printed as "2 (at most 1)"
            regexp {^(\S+)(?: (\S+))? \(} $rest -> value unit
            if {![string is double -strict $value]} { set value "" }
            set verdict [expr {[string match "met*" $status] ? "met" : ([string match "missed*" $status] ? "missed" : "failed")}]
            dict set rows $name [dict create status $status verdict $verdict value $value unit $unit text $rest]
        } elseif {[regexp {^(\w+) (\w+)((?: \w+)*): (.*)$} $line -> bench corner mismatch rest]} {
            if {[regexp {^\w+=} $rest]} {
                dict lappend benches $bench $line
            } else {
                record::fail "$bench at $corner$mismatch: $rest"
            }
        } elseif {[regexp {^Not a sign-off\. (.*); runs in (\S+)$} $line -> view out]} {
        } else {
            record::fail "unparsed line from signoff sim: $line"
        }
    }
    if {$view eq ""} { record::fail "signoff sim printed no closing line: $command" }
    set unmet [llength [lmap name [dict keys $rows] { expr {[dict get $rows $name verdict] eq "met" ? [continue] : $name} }]]
    if {$exit_code != 0 && !$unmet} { record::fail "signoff sim exited with $exit_code, and no row was missed: $command" }
    puts [format "cpu %.0f s, exit %d" $cpu $exit_code]
    return [dict create exit_code $exit_code cpu $cpu rows $rows benches $benches view $view out $out \
        command [join $command " "]]
}

# the view of each project block, from the netlists that the run simulated: signoff writes a
# schematic as CELL.schematic.spice and an extracted layout as CELL.spice headed "extracted by Magic"
proc record::netlists {out} {
    set folder [file join $out netlists]
    if {![file isdirectory $folder]} { record::fail "no $folder"; return "" }
    set views {}
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set name [file rootname [file tail $path]]
        if {[string match sky130_* $name]} continue
        if {[string match *.schematic $name]} {
            lappend views "[file rootname $name] schematic"
            continue
        }
        set in [open $path r]
        gets $in first
        close $in
        if {[string match "*extracted by Magic*" $first]} {
            lappend views "$name extracted"
        } else {
            record::fail "$path: neither a schematic nor a Magic extraction"
        }
    }
    if {![llength $views]} { record::fail "no project netlist in $folder" }
    return $views
}

# figures printed as "name = number" in a run's log (deck prints and the post script)
proc record::log_figures {path names} {
    set figures [dict create]
    if {![file readable $path]} { record::fail "no $path"; return $figures }
    set in [open $path r]
    while {[gets $in line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && $name in $names} {
            if {![string is double -strict $value]} { record::fail "$path: unparsed figure line '$line'"; continue }
            dict set figures $name $value
        }
    }
    close $in
    foreach name $names {
        if {![dict exists $figures $name]} { record::fail "$path: no figure $name" }
    }
    return $figures
}

proc record::minutes {seconds} {
    set seconds [expr {round($seconds)}]
    if {$seconds < 60} { return "$seconds s" }
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# one reStructuredText list-table
proc record::table {rows {widths ""}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {$widths ne ""} { append text "   :widths: $widths\n" }
    append text \n
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

proc record::write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    puts "wrote $path"
}

# a, b and c
proc record::series {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# where the figures come from, by the netlists that the runs simulated
proc record::views_sentence {views} {
    set extracted {}
    set schematic {}
    foreach view $views {
        lassign $view cell kind
        if {$kind eq "extracted" && $cell ni $extracted} { lappend extracted $cell }
        if {$kind eq "schematic" && $cell ni $schematic} { lappend schematic $cell }
    }
    set both [lmap cell $extracted {if {$cell ni $schematic} continue; set cell}]
    if {![llength $extracted] && ![llength $schematic]} {
        return "The netlists of these figures could not be read from the runs' netlist folders."
    }
    set sentence "Read from each run's netlist folder,"
    if {[llength $extracted]} {
        append sentence " [record::series $extracted] [expr {[llength $extracted] > 1 ? "are simulated from their extracted layouts" : "is simulated from its extracted layout"}]"
        if {[llength $schematic]} { append sentence ", and" }
    }
    if {[llength $schematic]} {
        append sentence " [record::series $schematic] from [expr {[llength $schematic] > 1 ? "their schematics" : "its schematic"}], with junction areas on every device and estimated wire loads"
    }
    append sentence "."
    if {[llength $both]} { append sentence " The runs differ for [join $both {, }], which some took from the schematic." }
    return $sentence
}

# one figure from the line that signoff sim printed for a bench, "" and a failure if absent
proc record::bench_figure {result bench name} {
    set lines [expr {[dict exists $result benches $bench] ? [dict get $result benches $bench] : {}}]
    foreach line $lines {
        foreach pair [split [lindex [split $line :] end] ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value] && $key eq $name} {
                if {[string is double -strict $value]} { return $value }
            }
        }
    }
    record::fail "$bench printed no figure $name"
    return ""
}

# closes a table with its misses and failures, writes it, and exits 1 on either
proc record::finish {name path text misses all_met tables} {
    variable failures
    if {![llength $misses] && ![llength $failures]} {
        append text "$all_met\n"
    } else {
        if {[llength $misses]} {
            append text "The following rows were missed:\n\n"
            foreach miss $misses { append text "- $miss\n" }
            append text \n
        }
        if {[llength $failures]} {
            append text "The run failed, so the $tables not complete:\n\n"
            foreach failure $failures { append text "- $failure\n" }
            append text \n
        }
    }
    record::write $path $text

    if {[llength $misses] || [llength $failures]} {
        puts stderr "$name: [llength $misses] rows missed, [llength $failures] failures"
        exit 1
    }
    puts "$name: every row met"
}

# the commit of the circuit, its benches and the configurations, for the tables' readers; a run
# on uncommitted changes cannot be named, so it fails
proc record::circuit {} {
    set paths {cells layout benches signoff runs/*.toml}
    if {[catch {exec git log -1 --format=%h -- {*}$paths} commit] || $commit eq ""} {
        record::fail "the circuit's commit could not be read from git"
        return "The commit of the circuit could not be read."
    }
    set changed [exec git status --porcelain -- {*}$paths]
    if {$changed ne ""} {
        record::fail "uncommitted changes in the circuit, benches or configurations: [join [split $changed \n] {; }]"
        return "The circuit is that of commit $commit with uncommitted changes."
    }
    return "The circuit, its benches and the configurations are those of commit $commit."
}

# options over their defaults; an unknown key, a lone key or a bad count ends the script. counts
# gives the least value of each whole-number option, and -amplitudes are whole millivolts, sorted
proc record::options {name defaults arguments {counts {}}} {
    if {[llength $arguments] % 2} { puts stderr "$name: option [lindex $arguments end] has no value"; exit 2 }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} { puts stderr "$name: unknown option $key"; exit 2 }
        dict set defaults $key $value
    }
    dict for {key least} $counts {
        set value [dict get $defaults $key]
        if {![string is integer -strict $value] || $value < $least} { puts stderr "$name: $key needs at least $least"; exit 2 }
    }
    if {[dict exists $defaults -amplitudes]} {
        foreach amplitude [dict get $defaults -amplitudes] {
            if {![string is integer -strict $amplitude] || $amplitude <= 0} {
                puts stderr "$name: amplitudes are whole millivolts, got '$amplitude'"; exit 2
            }
        }
        dict set defaults -amplitudes [lsort -integer -unique [dict get $defaults -amplitudes]]
    }
    return $defaults
}

# the runs table: each run's leading cells, then its netlists, command and cpu; returns the
# table, the views of every run and their cpu seconds in all
proc record::run_table {header runs} {
    set table [list [concat $header {Netlists Command CPU}]]
    set views {}
    set total 0.0
    foreach {cells result} $runs {
        foreach view [dict get $result netlists] { if {$view ni $views} { lappend views $view } }
        set total [expr {$total + [dict get $result cpu]}]
        lappend table [concat $cells [list [join [dict get $result netlists] ", "] \
            "``[dict get $result command]``" [record::minutes [dict get $result cpu]]]]
    }
    return [dict create table $table views $views cpu $total]
}

# the rows on each run {bench corner result} as signoff judged them, one line a row and run,
# with a Bench column when the header has one; returns the table, the rows missed ("name at
# corner (figure, status)"), those that printed no figure, and both in order as unmet. A row
# without a figure, or one that signoff could not judge, is a failure of the run
proc record::row_table {header runs rows} {
    set with_bench [expr {"Bench" in $header}]
    set table [list $header]
    set missed {}
    set absent {}
    set unmet {}
    foreach {bench corner result} $runs {
        foreach row $rows {
            set name [dict get $row name]
            if {![string match $bench.* [dict get $row figure]]} continue
            set lead [expr {$with_bench ? [list $name $bench $corner] : [list $name $corner]}]
            if {![dict exists $result rows $name]} {
                record::fail "row $name printed no figure at $corner"
                lappend table [concat $lead [list "" "" "**no figure**"]]
                lappend absent "$name at $corner (no figure)"
                lappend unmet "$name at $corner (no figure)"
                continue
            }
            set entry [dict get $result rows $name]
            set bound ""
            regexp {\(([^)]*)\)} [dict get $entry text] -> bound
            set status [dict get $entry status]
            set value [dict get $entry value]
            set value [expr {$value eq "" ? "no figure" : [string trim "[format %.4g $value] [dict get $entry unit]"]}]
            if {[dict get $entry verdict] ne "met"} {
                lappend missed "$name at $corner ($value, $status)"
                lappend unmet "$name at $corner ($value, $status)"
                if {[dict get $entry verdict] eq "failed"} { record::fail "row $name at $corner: $status" }
                set status "**$status**"
            }
            lappend table [concat $lead [list $bound $value $status]]
        }
    }
    return [dict create table $table missed $missed absent $absent unmet $unmet]
}

# the 9% frame of a range at an amplitude in mV: the sign-off frames at 300 mV, copies elsewhere
proc record::frame_bench {range amplitude} {
    if {$range ni {fast lp}} { error "no range $range" }
    return [expr {$amplitude == 300 ? "frame_${range}_9" : "frame_${range}_9_cdr_${amplitude}mv"}]
}

proc record::counted {range} {
    return [expr {$range eq "fast" ? 32 : 16}]
}

# what makes a frame usable, from the rows of the range's own 300 mV frame: each {figure min max
# row}; a figure that has no row in one range takes the other range's
proc record::criterion {config range} {
    set rows [record::tables $config spec]
    set other [expr {$range eq "fast" ? "lp" : "fast"}]
    set result {}
    foreach figure {errors chips pwe_pct short_pulses cdr_errors cdr_chips} {
        set found {}
        foreach source [list $range $other] {
            foreach row $rows {
                if {[dict get $row figure] ne "frame_${source}_9.$figure" || [dict exists $row samples]} continue
                if {[dict exists $row corners] || [dict exists $row stretch]} continue
                set found [list $figure [expr {[dict exists $row min] ? [dict get $row min] : ""}] \
                    [expr {[dict exists $row max] ? [dict get $row max] : ""}] [dict get $row name]]
                break
            }
            if {[llength $found]} break
        }
        if {![llength $found]} { error "no row of frame_fast_9 or frame_lp_9 bounds $figure" }
        lappend result $found
    }
    return $result
}

# the figures of a frame that miss the criterion, as "figure value"; a missing figure misses
proc record::unusable {values criterion} {
    set misses {}
    foreach item $criterion {
        lassign $item figure low high
        if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]} {
            lappend misses "no $figure"
            continue
        }
        set value [dict get $values $figure]
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} { lappend misses "$figure $value" }
    }
    return $misses
}

# the sweep's data file: a dict of corner, amplitude and figure; "" and a failure if unreadable
proc record::sweep_data {path} {
    if {[catch {open $path r} in]} { record::fail "cannot read $path"; return "" }
    set data [dict create]
    set names {}
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} { set names {}; continue }
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $names]} {
            set corner [lindex $fields 0]
            set names [lrange $fields 1 end]
            continue
        }
        if {[llength $fields] != [llength $names] + 1 || ![string is integer -strict [lindex $fields 0]]} {
            close $in
            record::fail "$path:$number: unparsed line '$line'"
            return ""
        }
        foreach name $names value [lrange $fields 1 end] {
            if {$value eq "NaN"} continue
            if {![string is double -strict $value]} {
                close $in
                record::fail "$path:$number: '$value' is no number"
                return ""
            }
            dict set data $corner [lindex $fields 0] $name $value
        }
    }
    close $in
    if {![dict size $data]} { record::fail "$path holds no figures" }
    return $data
}

# the corner of least overdrive at an amplitude, from the sweep's data; a corner whose frame
# there was not usable or printed no overdrive comes first, and "" when no corner has the amplitude
proc record::least_overdrive_corner {data amplitude criterion} {
    set worst ""
    set least ""
    dict for {corner amplitudes} $data {
        if {![dict exists $amplitudes $amplitude]} continue
        set values [dict get $amplitudes $amplitude]
        if {[llength [record::unusable $values $criterion]] || ![dict exists $values least_overdrive_mv]} {
            set value -1e9
        } else {
            set value [dict get $values least_overdrive_mv]
        }
        if {$worst eq "" || $value < $least} { set worst $corner; set least $value }
    }
    return $worst
}
