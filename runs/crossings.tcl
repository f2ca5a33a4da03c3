#!/usr/bin/env tclsh

source [file join [file dirname [info script]] record.tcl]

array set opt {-config runs/crossings.toml -out build/crossings -doc doc/crossings.rst -jobs 3 -corners ""}
foreach {key value} $argv {
    if {![info exists opt($key)]} { puts stderr "crossings: unknown option $key"; exit 2 }
    set opt($key) $value
}

set benches {rectifier_op threshold_tc slicer_delay shaper_crowbar bias_currents}
set corners [record::tables $opt(-config) corner]
set rows [record::tables $opt(-config) spec]
if {$opt(-corners) ne ""} {
    set corners [lmap corner $corners { if {[dict get $corner name] ni $opt(-corners)} continue; set corner }]
}
if {![llength $corners] || ![llength $rows]} { puts stderr "crossings: no corners or rows in $opt(-config)"; exit 2 }

# one command for each crossing
set results [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    set command [list signoff sim $opt(-config) {*}$benches --corner $name -j $opt(-jobs) \
        --out [file join $opt(-out) $name]]
    set result [record::sim $command]
    dict set result netlists [record::netlists [file join $opt(-out) $name]]
    dict set results $name $result
}

proc bound {row} {
    set low [expr {[dict exists $row min] ? [dict get $row min] : ""}]
    set high [expr {[dict exists $row max] ? [dict get $row max] : ""}]
    if {$low ne "" && $high ne ""} { return "$low to $high" }
    if {$low ne ""} { return "at least $low" }
    return "at most $high"
}

# each row at each crossing, as signoff judged it
set misses {}
set table [list [concat Row Bound Unit [lmap corner $corners { dict get $corner name }]]]
foreach row $rows {
    set name [dict get $row name]
    set line [list "$name ([dict get $row figure])" [bound $row] [dict get $row unit]]
    foreach corner $corners {
        set where [dict get $corner name]
        set found [dict get $results $where rows]
        if {![dict exists $found $name]} {
            record::fail "row $name printed no figure at $where"
            lappend line "no figure, missed"
            lappend misses "$name at $where (no figure)"
            continue
        }
        set entry [dict get $found $name]
        set value [dict get $entry value]
        switch [dict get $entry verdict] {
            met { lappend line "[format %.4g $value], met" }
            missed {
                lappend line "**[format %.4g $value], missed**"
                lappend misses "$name at $where ([string trim "[format %.4g $value] [dict get $entry unit]"])"
            }
            default {
                record::fail "row $name at $where: [dict get $entry status]"
                lappend line "**[dict get $entry status], missed**"
                lappend misses "$name at $where ([dict get $entry status])"
            }
        }
    }
    lappend table $line
}

proc passives {corner} {
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    return [expr {$res eq $cap ? $res : "res $res, cap $cap"}]
}

set corner_table [list {Crossing Process Supply Temperature "Resistors and capacitors" Command CPU}]
set views {}
set total 0.0
foreach corner $corners {
    set where [dict get $corner name]
    set result [dict get $results $where]
    lappend corner_table [list $where [dict get $corner process] "[dict get $corner vdd] V" \
        "[dict get $corner temp] C" [passives $corner] \
        "``[dict get $result command]``" [record::minutes [dict get $result cpu]]]
    set total [expr {$total + [dict get $result cpu]}]
    foreach view [dict get $result netlists] { if {$view ni $views} { lappend views $view } }
}

set text "Crossings
=========

The locked corners pair each process extreme with one extreme of the resistors and capacitors. The specification's ranges also allow crossings that no locked corner reaches, and each block's shortest testbench is run once at each of them, outside CI. They put the fastest averager against the slowest transistors, fast transistors at the lowest supply against the fastest averager, and the passives alone at both extremes against typical transistors.

[record::views_sentence $views] The rows are the block rows of the whole-macro configuration with the same bounds. The averager time constants are held to the rows of the first three locked corners (8 us and 20 us with a spread of -27% to +35%) at every crossing, because the rows with wider bounds belong to hot_rc_high alone.

Runs
----

Each crossing is one ``signoff sim`` command, run by ``make crossings`` into its own folder under ``$opt(-out)/``. CPU is user and system time of every ngspice run of the command, [record::minutes $total] in all.

[record::table $corner_table]
Results
-------

Each cell gives the figure in the row's unit and whether signoff found the row met at that crossing. A missed row is set in bold.

[record::table $table]
"
record::finish crossings $opt(-doc) $text $misses "Every row was met at every crossing." "table is"

