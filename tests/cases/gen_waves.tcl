#!/usr/bin/env tclsh
# writes the known-answer waveforms of the frame measurement tests into tests/cases/
# a case is a dout that follows the frame's chips, 150 ns late, with 10 ns edges,
# and a supply charge that grows at a fixed current

source [file join [file dirname [info script]] .. .. benches frame.tcl]

set vdd 1.8
set latency 150e-9
set ramp 10e-9

# every chip of a frame with one trailing chip
proc frame_chips {counted} {
    set chips [frame::chips $counted]
    return [lappend chips [expr {![lindex $chips end]}]]
}

# edges as {time level}, the level reached after the edge, and the stop time
proc chip_edges {chips chip} {
    set level 0
    set edges {}
    set k 0
    foreach c $chips {
        if {$c != $level} {
            lappend edges [list [expr {$chip * (1 + $k) + $::latency}] $c]
            set level $c
        }
        incr k
    }
    return [list $edges [expr {$chip * (2 + [llength $chips])}]]
}

# moves the edge that starts counted chip k by a share of a chip
proc move_edge {edges chip k share} {
    set at [expr {$chip * (1 + $frame::preamble + $k) + $::latency}]
    set result {}
    foreach edge $edges {
        lassign $edge t level
        if {abs($t - $at) < 1e-12} { set t [expr {$t + $share * $chip}] }
        lappend result [list $t $level]
    }
    return $result
}

proc flip_chip {chips k} {
    set at [expr {$frame::preamble + $k}]
    return [lreplace $chips $at $at [expr {![lindex $chips $at]}]]
}

proc invert {chips} {
    return [lmap c $chips {expr {!$c}}]
}

proc write_case {name edges stop current {columns {time v(dout) qvdd}}} {
    set out [open [file join [file dirname [info script]] $name] w]
    puts $out " [join $columns {  }]"
    set level 0
    set points [list [list 0.0 0]]
    foreach edge $edges {
        lassign $edge t next
        lappend points [list $t $level] [list [expr {$t + $::ramp}] $next]
        set level $next
    }
    lappend points [list $stop $level]
    foreach point $points {
        lassign $point t level
        set row [list [format %.10e $t] [format %.10e [expr {$level * $::vdd}]] [format %.10e [expr {$current * $t}]]]
        if {[llength $columns] == 2} { set row [lrange $row 0 1] }
        puts $out " [join $row {  }]"
    }
    close $out
}

set chip 2e-6
set chips [frame_chips 32]
lassign [chip_edges $chips $chip] edges stop
write_case clean_fast.dat $edges $stop 10e-6
write_case short_pulse.dat [move_edge $edges $chip 13 -0.10] $stop 10e-6
write_case unequal_small_first.dat [move_edge [move_edge $edges $chip 5 -0.06] $chip 13 0.11] $stop 10e-6
write_case unequal_large_first.dat [move_edge [move_edge $edges $chip 5 0.11] $chip 13 -0.06] $stop 10e-6
write_case no_charge.dat $edges $stop 10e-6 {time v(dout)}
write_case flipped_chip.dat {*}[chip_edges [flip_chip $chips 9] $chip] 10e-6
write_case swapped.dat {*}[chip_edges [invert $chips] $chip] 10e-6

set chip 5e-6
write_case clean_lp.dat {*}[chip_edges [frame_chips 16] $chip] 4e-6
