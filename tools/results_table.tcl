#!/usr/bin/env tclsh
# per-corner figures of a signoff run, from its spec/values.csv, as a markdown table for the
# readme: one line a row, one column a corner; a row held at several supplies shows each value

package require csv

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

set corners {typical slow_cold fast_hot hot_rc_high}
if {[llength $argv] != 1} { fail "usage: results_table.tcl RUN_FOLDER" }
set path [file join [lindex $argv 0] spec values.csv]
if {![file readable $path]} { fail "cannot read $path" }
set in [open $path r]
set header [gets $in]
if {$header ne "row,where,value,unit,netlist"} { close $in; fail "$path: unexpected header '$header'" }

set rows {}
set line_number 1
while {[gets $in line] >= 0} {
    incr line_number
    if {[string trim $line] eq ""} continue
    set fields [csv::split $line]
    if {[llength $fields] != 5} { close $in; fail "$path:$line_number: [llength $fields] fields" }
    lassign $fields row where value unit netlist
    set corner [string trimright [lindex $where 0] ,]
    if {$corner ni $corners} { close $in; fail "$path:$line_number: unknown corner '$corner'" }
    if {![string is double -strict $value]} { close $in; fail "$path:$line_number: '$value' is no number" }
    if {$row ni $rows} { lappend rows $row }
    dict lappend values $row,$corner [format %.4g $value]
    dict set units $row $unit
    dict set views $row $netlist
}
close $in
if {![llength $rows]} { fail "$path holds no figures" }

puts "| Row | Unit | View | [join $corners { | }] |"
puts "|---|---|---|[string repeat ---| [llength $corners]]"
foreach row $rows {
    set line "| $row | [dict get $units $row] | [dict get $views $row] |"
    foreach corner $corners {
        append line " [expr {[dict exists $values $row,$corner] ? [join [dict get $values $row,$corner] { / }] : {}}] |"
    }
    puts $line
}
