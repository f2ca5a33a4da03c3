#!/usr/bin/env tclsh
# the project's own tests, one group a file in tests/

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build tests cases]
set post [file join $root benches frame_post.tcl]

# known-answer waveforms, written fresh for every run
file delete -force $cases
if {[catch {exec [info nameofexecutable] [file join $root tests cases gen_waves.tcl] $cases 2>@1} output]} {
    puts "FAIL  known-answer waveforms: $output"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set misses {}

proc report {name ok detail} {
    if {$ok} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        lappend ::misses $name
        puts "FAIL  $name: $detail"
    }
}

# every group of tests, tests/*.test, in name order
foreach group [lsort [glob -directory [file join $root tests] *.test]] {
    if {[catch {source $group} message]} {
        report [file rootname [file tail $group]] 0 "stopped: $message"
    }
}

if {[llength $misses]} { puts "misses: [join $misses {, }]" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
