#!/usr/bin/env tclsh
# known-answer waveforms for the frame measurement: dout follows the frame's chips
# 150 ns late with 10 ns edges, the supply charge grows at a fixed current, and env
# stands 12 mV on each chip's side of thr unless a case says otherwise

source [file join [file dirname [info script]] .. .. benches frame.tcl]

# output folder, build/tests/cases unless named
set folder [file join [file dirname [info script]] .. .. build tests cases]
if {[llength $argv]} { set folder [lindex $argv 0] }
file mkdir $folder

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

# adds a pulse of the other level at time t, width long, to a list of {time level} edges
proc add_pulse {edges t width} {
    set level 0
    set result {}
    set added 0
    foreach edge $edges {
        if {!$added && [lindex $edge 0] > $t} {
            lappend result [list $t [expr {!$level}]] [list [expr {$t + $width}] $level]
            set added 1
        }
        lappend result $edge
        set level [lindex $edge 1]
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

# value at t of a list of {time value} points, linear between them
proc level_at {points t} {
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[lindex $point 0] >= $t} {
            lassign $previous t0 v0
            lassign $point t1 v1
            if {$t1 <= $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

# env about a fixed thr of 1 V: each chip at +overdrive for a 1 and -overdrive for a 0, with
# 10 ns steps at the chip boundaries (the envelope has no latency); overrides maps a counted
# chip to its own overdrive, and a dip is {counted_chip depth width}, centred in that chip
proc envelope {chips chip overdrive overrides dip} {
    set points [list [list 0.0 1.0]]
    set k 0
    set level 1.0
    foreach c $chips {
        set counted [expr {$k - $frame::preamble}]
        set size $overdrive
        if {[dict exists $overrides $counted]} { set size [dict get $overrides $counted] }
        set next [expr {1.0 + ($c ? $size : -$size)}]
        set boundary [expr {$chip * (1 + $k)}]
        lappend points [list $boundary $level] [list [expr {$boundary + $::ramp}] $next]
        set level $next
        if {[llength $dip] && [lindex $dip 0] == $counted} {
            lassign $dip - depth width
            set middle [expr {$boundary + $chip / 2}]
            set low [expr {$level + ($c ? -$depth : $depth)}]
            lappend points [list [expr {$middle - $width / 2 - 1e-10}] $level] \
                [list [expr {$middle - $width / 2}] $low] [list [expr {$middle + $width / 2}] $low] \
                [list [expr {$middle + $width / 2 + 1e-10}] $level]
        }
        incr k
    }
    lappend points [list [expr {$chip * (3 + $k)}] $level]
    return $points
}

# a wrdata-like file; options: -columns (names in order), -overdrive (V), -overrides, -dip, -swap
# (env and thr exchanged)
proc write_case {name edges stop current chips chip args} {
    set opt [dict merge {-columns {time v(dout) qvdd v(xdut.env) v(xdut.thr)} -overdrive 0.012
        -overrides {} -dip {} -swap 0 -strobes {}} $args]
    set columns [dict get $opt -columns]
    set level 0
    set outs [list [list 0.0 0]]
    foreach edge $edges {
        lassign $edge t next
        lappend outs [list $t $level] [list [expr {$t + $::ramp}] $next]
        set level $next
    }
    lappend outs [list $stop $level]
    set envs [envelope $chips $chip [dict get $opt -overdrive] [dict get $opt -overrides] [dict get $opt -dip]]

    # clock-recovery strobes {time chip}: the chip output changes 5 ns ahead of a one-clock strobe
    set valids [list [list 0.0 0]]
    set recovered [list [list 0.0 0]]
    set last 0
    foreach strobe [dict get $opt -strobes] {
        lassign $strobe t value
        lappend valids [list $t 0] [list [expr {$t + $::ramp}] 1] [list [expr {$t + 250e-9}] 1] \
            [list [expr {$t + 250e-9 + $::ramp}] 0]
        lappend recovered [list [expr {$t - 5e-9 - $::ramp}] $last] [list [expr {$t - 5e-9}] $value]
        set last $value
    }
    lappend valids [list $stop 0]
    lappend recovered [list $stop $last]
    set times [lsort -real -unique [concat [lmap p $outs {lindex $p 0}] [lmap p $envs {lindex $p 0}] \
        [lmap p $valids {lindex $p 0}] [lmap p $recovered {lindex $p 0}]]]
    set times [lmap t $times {if {$t > $stop} continue; set t}]

    set out [open [file join $::folder $name] w]
    puts $out "# generated by tests/cases/gen_waves.tcl"
    puts $out " [join $columns {  }]"
    foreach t $times {
        set env [level_at $envs $t]
        set thr 1.0
        if {[dict get $opt -swap]} { lassign [list $env $thr] thr env }
        set value [dict create time $t v(dout) [expr {[level_at $outs $t] * $::vdd}] qvdd [expr {$current * $t}] \
            v(xdut.env) $env v(xdut.thr) $thr v(cdr_chip) [level_at $recovered $t] v(cdr_valid) [level_at $valids $t]]
        puts $out " [join [lmap c $columns {format %.10e [dict get $value $c]}] {  }]"
    }
    close $out
}

set chip 2e-6
set chips [frame_chips 32]
lassign [chip_edges $chips $chip] edges stop
write_case clean_fast.dat $edges $stop 10e-6 $chips $chip
write_case short_pulse.dat [move_edge $edges $chip 13 -0.10] $stop 10e-6 $chips $chip
write_case unequal_small_first.dat [move_edge [move_edge $edges $chip 5 -0.06] $chip 13 0.11] $stop 10e-6 $chips $chip
write_case unequal_large_first.dat [move_edge [move_edge $edges $chip 5 0.11] $chip 13 -0.06] $stop 10e-6 $chips $chip
write_case no_charge.dat $edges $stop 10e-6 $chips $chip -columns {time v(dout) v(xdut.env) v(xdut.thr)}
write_case flipped_chip.dat {*}[chip_edges [flip_chip $chips 9] $chip] 10e-6 $chips $chip
write_case swapped.dat {*}[chip_edges [invert $chips] $chip] 10e-6 $chips $chip

# short pulses: three 200 ns pulses 100 ns apart with the carrier off make five intervals under a
# quarter chip; one 400 ns pulse (a fifth of a chip) inside a two-chip run; one 800 ns pulse
# (two fifths of a chip), which is not short
write_case burst.dat [add_pulse [add_pulse [add_pulse $edges 0.2e-6 0.2e-6] 0.5e-6 0.2e-6] 0.8e-6 0.2e-6] \
    $stop 10e-6 $chips $chip
write_case one_short_pulse.dat [add_pulse $edges [expr {$chip * (1 + $frame::preamble) + 0.5e-6}] 0.4e-6] \
    $stop 10e-6 $chips $chip
write_case one_long_glitch.dat [add_pulse $edges [expr {$chip * (1 + $frame::preamble) + 0.5e-6}] 0.8e-6] \
    $stop 10e-6 $chips $chip

# clock-recovery strobes at the times the frame measurement expects: the chip's start, the
# 150 ns latency and 9.5 clocks of 250.75 ns; a flipped chip, a stream one chip late, a strobe
# left out
proc strobes {chips chip {flip -1} {late 0} {drop -1}} {
    set result {}
    for {set k 10} {$k < [llength $chips] - 1} {incr k} {
        if {$k == $drop} continue
        set value [lindex $chips [expr {$k - $late}]]
        if {$k == $flip} { set value [expr {!$value}] }
        lappend result [list [expr {$chip * (1 + $k) + $::latency + 9.5 * 250.75e-9}] $value]
    }
    return $result
}
set cdr_columns {time v(dout) qvdd v(xdut.env) v(xdut.thr) v(cdr_chip) v(cdr_valid)}
write_case cdr_clean.dat $edges $stop 10e-6 $chips $chip -columns $cdr_columns -strobes [strobes $chips $chip]
write_case cdr_flipped.dat $edges $stop 10e-6 $chips $chip -columns $cdr_columns \
    -strobes [strobes $chips $chip [expr {$frame::preamble + 9}]]
write_case cdr_one_late.dat $edges $stop 10e-6 $chips $chip -columns $cdr_columns -strobes [strobes $chips $chip -1 1]
write_case cdr_dropped.dat $edges $stop 10e-6 $chips $chip -columns $cdr_columns \
    -strobes [strobes $chips $chip -1 0 [expr {$frame::preamble + 5}]]

# least overdrive cases on the clean fast frame
write_case overdrive_doubled.dat $edges $stop 10e-6 $chips $chip -overdrive 0.024
write_case overdrive_swapped.dat $edges $stop 10e-6 $chips $chip -swap 1
write_case overdrive_small_first.dat $edges $stop 10e-6 $chips $chip -overrides {5 0.005 13 0.008}
write_case overdrive_large_first.dat $edges $stop 10e-6 $chips $chip -overrides {5 0.008 13 0.005}
# a 30 mV dip 5 ns wide against the chip: a 20 ns mean sees a quarter of it
write_case overdrive_dip.dat $edges $stop 10e-6 $chips $chip -dip {9 0.030 5e-9}
write_case no_env.dat $edges $stop 10e-6 $chips $chip -columns {time v(dout) qvdd v(xdut.thr)}
write_case no_thr.dat $edges $stop 10e-6 $chips $chip -columns {time v(dout) qvdd v(xdut.env)}

set chip 5e-6
set chips [frame_chips 16]
write_case clean_lp.dat {*}[chip_edges $chips $chip] 4e-6 $chips $chip

set out [open [file join $folder empty.dat] w]
close $out

# a number field broken in the middle of a clean frame
set in [open [file join $folder clean_fast.dat] r]
set lines [split [string trimright [read $in] \n] \n]
close $in
set at [expr {[llength $lines] / 2}]
set broken [regsub {\S+$} [lindex $lines $at] {1.8e-0x5}]
set out [open [file join $folder garbled.dat] w]
puts $out [join [lreplace $lines $at $at $broken] \n]
close $out
