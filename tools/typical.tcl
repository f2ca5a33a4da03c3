#!/usr/bin/env tclsh
# runs the frame benches side by side at one corner and tables their figures

set config signoff/haste_slicer.toml
set corner typical
set frames {frame_fast_30 frame_fast_9 frame_lp_9 frame_fast_9_200mv}
foreach {key value} $argv {
    switch -- $key {
        -corner { set corner $value }
        -frames { set frames $value }
        default { puts stderr "typical: unknown option $key"; exit 2 }
    }
}

if {![llength $frames]} { puts stderr "typical: no frames named"; exit 2 }

# rough cpu minutes of one frame on the schematic
array set minutes {frame_fast_30 4 frame_fast_9 4 frame_fast_9_200mv 4 frame_lp_9 7}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/typical
set started [clock seconds]
set running 0
set failed 0
set figures {}
set names {}

proc finish {frame channel} {
    global corner failed figures names running
    append ::output($frame) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    incr running -1
    set text $::output($frame)
    set out [open [file join build typical $frame.$corner.log] w]
    puts -nonewline $out $text
    close $out
    set line ""
    foreach candidate [split $text \n] {
        if {[string match "$frame $corner: *" $candidate]} { set line $candidate }
    }
    if {$status || $line eq ""} {
        puts "FAIL $frame: [expr {$status ? "signoff sim failed" : "no figures"}] (build/typical/$frame.$corner.log)"
        incr failed
        return
    }
    foreach pair [split [string range $line [string length "$frame $corner: "] end] ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
            puts "FAIL $frame: cannot read '$pair'"
            incr failed
            continue
        }
        dict set figures $frame $name $value
        if {$name ni $names} { lappend names $name }
    }
    if {[regexp -line {^row .*, missed} $text]} { incr failed }
    puts "done $frame"
    flush stdout
}

foreach frame $frames {
    set command [list signoff sim $config $frame --corner $corner --out [file join build typical $frame.$corner]]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set output($frame) ""
    fileevent $channel readable [list finish $frame $channel]
    incr running
    set estimate [expr {[info exists minutes($frame)] ? "about $minutes($frame) min" : "time unknown"}]
    puts "started $frame at $corner ($estimate, one ngspice thread)"
}
puts "waiting for $running frames; each log goes to build/typical"
flush stdout
while {$running > 0} { vwait running }

# one table of every frame
set shown [lmap name $names {if {$name in {kpin}} continue; set name}]
set widths [lmap name $shown {expr {max(8, [string length $name]) + 2}}]
puts ""
set header [format "%-20s" "frame ($corner)"]
foreach name $shown width $widths { append header [format "%${width}s" $name] }
puts $header
foreach frame $frames {
    if {![dict exists $figures $frame]} continue
    set row [format "%-20s" $frame]
    foreach name $shown width $widths {
        set value [expr {[dict exists $figures $frame $name] ? [dict get $figures $frame $name] : "-"}]
        append row [format "%${width}s" $value]
    }
    puts $row
}
puts "wall time [expr {([clock seconds] - $started + 30) / 60}] min"
foreach frame $frames {
    set log [file join build typical $frame.$corner.log]
    if {[file exists $log]} {
        foreach line [split [read [set in [open $log]]][close $in] \n] {
            if {[string match "row *" $line]} { puts $line }
        }
    }
}
exit [expr {$failed > 0}]
