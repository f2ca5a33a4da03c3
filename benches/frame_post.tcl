#!/usr/bin/env tclsh

source [file join [file dirname [info script]] frame.tcl]

proc fail {message} {
    puts stderr "frame_post: $message"
    exit 1
}

proc options {arguments} {
    array set opt {-chip_us "" -counted "" -start_us "" -vdd "" -file "" -cdr_clock_ns ""}
    foreach {key value} $arguments {
        if {![info exists opt($key)]} { fail "unknown option $key" }
        set opt($key) $value
    }
    if {$opt(-vdd) eq "" && [info exists ::env(SIGNOFF_VDD)]} { set opt(-vdd) $::env(SIGNOFF_VDD) }
    if {$opt(-file) eq "" && [info exists ::env(SIGNOFF_DIR)]} {
        set opt(-file) [file join $::env(SIGNOFF_DIR) frame.dat]
    }
    if {$opt(-start_us) eq ""} { set opt(-start_us) $opt(-chip_us) }
    foreach key {-chip_us -counted -start_us -vdd} {
        if {![string is double -strict $opt($key)] || $opt($key) <= 0} {
            fail "$key needs a positive number, got '$opt($key)'"
        }
    }
    if {$opt(-file) eq ""} { fail "no waveform file named" }
    if {$opt(-cdr_clock_ns) ne "" && (![string is double -strict $opt(-cdr_clock_ns)] || $opt(-cdr_clock_ns) <= 0)} {
        fail "-cdr_clock_ns needs a positive number, got '$opt(-cdr_clock_ns)'"
    }
    return [array get opt]
}

# columns time, v(dout), qvdd, env and thr from an ngspice wrdata file with vector names
proc read_wave {path {extra {}}} {
    if {[catch {frame::read_wrdata $path [concat {time v(dout) qvdd v(xdut.env) v(xdut.thr)} $extra]} columns]} {
        fail $columns
    }
    return $columns
}

# value of a sampled waveform at time t, linear between samples
proc sample {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return [lindex $values 0] }
    if {$t >= [lindex $times $last]} { return [lindex $values $last] }
    set low 0; set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]; set t1 [lindex $times $high]
    set v0 [lindex $values $low]; set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# values of a sampled waveform on a uniform grid of n points from t0, linear between samples
proc resample {times values t0 dt n} {
    set last [expr {[llength $times] - 1}]
    set j 0
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$t0 + $i * $dt}]
        while {$j < $last - 1 && [lindex $times $j+1] <= $t} { incr j }
        set ta [lindex $times $j]; set tb [lindex $times $j+1]
        if {$t <= $ta} {
            lappend result [lindex $values $j]
        } elseif {$t >= $tb} {
            lappend result [lindex $values $j+1]
        } else {
            set va [lindex $values $j]
            lappend result [expr {$va + ([lindex $values $j+1] - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return $result
}

# crossings of a level, each {time direction} with direction 1 for rising
proc crossings {times values level} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {($previous_v < $level) != ($v < $level)} {
            set at [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            lappend result [list $at [expr {$v >= $level}]]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

proc measure {opt_list} {
    array set opt $opt_list
    set cdr [expr {$opt(-cdr_clock_ns) ne ""}]
    lassign [read_wave $opt(-file) [expr {$cdr ? {v(cdr_chip) v(cdr_valid)} : {}}]] times douts charges envs thrs cdr_chips cdr_valids

    set chip [expr {$opt(-chip_us) * 1e-6}]
    set start [expr {$opt(-start_us) * 1e-6}]
    set counted [expr {int($opt(-counted))}]
    set preamble $frame::preamble
    set chips [frame::chips $counted]
    lappend chips [expr {![lindex $chips end]}]
    set half [expr {$opt(-vdd) / 2.0}]
    set edges [crossings $times $douts $half]
    set end_time [lindex $times end]

    # latency from the last eight preamble edges, then the counted chips
    set latency [frame::latency $edges $chips $start $chip]
    set initial [expr {[lindex $douts 0] >= $half}]
    lassign [frame::chip_errors $edges $initial $chips $start $chip $counted $latency $end_time] errors seen

    # pulse width: pulses between the matched edges that bound the counted chips
    set first $preamble
    while {$first > 0 && [lindex $chips $first-1] == [lindex $chips $preamble]} { incr first -1 }
    set pwe 100.0
    if {$latency ne ""} {
        set matched {}
        for {set k $first} {$k <= $preamble + $counted} {incr k} {
            if {[lindex $chips $k] == [lindex $chips $k-1]} continue
            set expected [expr {$start + $k * $chip + $latency}]
            set t [frame::first_crossing $edges [lindex $chips $k] [expr {$expected - $chip / 2}] [expr {$expected + $chip / 2}]]
            if {$t eq ""} { set matched {}; break }
            lappend matched $t
        }
        if {[llength $matched] >= 2} {
            set pwe 0.0
            set previous ""
            foreach edge $edges {
                set t [lindex $edge 0]
                if {$t < [lindex $matched 0] || $t > [lindex $matched end]} continue
                if {$previous ne ""} {
                    set width [expr {($t - $previous) / $chip}]
                    set nominal [expr {min(2, max(1, round($width)))}]
                    set pwe [expr {max($pwe, 100.0 * abs($width - $nominal))}]
                }
                set previous $t
            }
        }
    }

    # least overdrive: env minus thr on the chip's side, as a 20 ns running mean, over the middle
    # half of each counted chip (the envelope leads dout, so no latency shift)
    set least ""
    set least_chip ""
    set step 1e-9
    set span 20
    for {set k $preamble} {$k < $preamble + $counted} {incr k} {
        set from [expr {$start + ($k + 0.25) * $chip}]
        set to [expr {$start + ($k + 0.75) * $chip}]
        if {$to + $span * $step / 2 > $end_time} continue
        set side [expr {[lindex $chips $k] ? 1.0 : -1.0}]
        set points [expr {int(round(($to - $from) / $step)) + $span + 1}]
        set t0 [expr {$from - $span * $step / 2}]
        set differences [lmap e [resample $times $envs $t0 $step $points] h [resample $times $thrs $t0 $step $points] {
            expr {$side * ($e - $h)}
        }]
        # trapezoid mean over each window of span steps: the sum of its span + 1 points less
        # half of each end point
        set sum 0.0
        foreach d [lrange $differences 0 $span] { set sum [expr {$sum + $d}] }
        for {set i 0} {$i + $span < $points} {incr i} {
            set first [lindex $differences $i]
            set last [lindex $differences [expr {$i + $span}]]
            set mean [expr {($sum - ($first + $last) / 2.0) / $span}]
            if {$least eq "" || $mean < $least} {
                set least $mean
                set least_chip [expr {$k - $preamble + 1}]
            }
            if {$i + $span + 1 < $points} {
                set sum [expr {$sum - $first + [lindex $differences [expr {$i + $span + 1}]]}]
            }
        }
    }
    if {$least eq ""} { fail "no counted chip lies inside the waveform" }

    # dout pulses shorter than a quarter chip over the whole frame, carrier-off time and
    # preamble included: each interval between successive vdd/2 crossings is one pulse
    set short 0
    set previous ""
    foreach edge $edges {
        set t [lindex $edge 0]
        if {$previous ne "" && $t - $previous < $chip / 4} { incr short }
        set previous $t
    }

    # recovered chips of the clock recovery, placed by their time
    if {$cdr} {
        if {$latency eq ""} { fail "no latency on the preamble, so the recovered chips can't be placed" }
        set strobes {}
        foreach strobe [crossings $times $cdr_valids 0.5] {
            lassign $strobe t rising
            if {$rising} { lappend strobes [list $t [expr {[sample $times $cdr_chips [expr {$t + 1e-9}]] > 0.5}]] }
        }
        lassign [frame::cdr_errors $strobes $chips $start $chip $counted $latency [expr {$opt(-cdr_clock_ns) * 1e-9}]] \
            cdr_errors cdr_compared
    }

    # power over the counted chips, reference current included
    set from [expr {$start + $preamble * $chip}]
    set to [expr {$start + ($preamble + $counted) * $chip}]
    if {$to > $end_time} { fail "waveform ends at $end_time s, before the counted chips do" }
    set charge [expr {[sample $times $charges $to] - [sample $times $charges $from]}]
    set power [expr {1e6 * $opt(-vdd) * $charge / ($to - $from)}]

    puts "errors = $errors"
    puts "chips = $seen"
    puts [format "pwe_pct = %.3f" $pwe]
    puts [format "power_uw = %.4f" $power]
    if {$latency ne ""} { puts [format "latency_ns = %.2f" [expr {$latency * 1e9}]] }
    puts [format "least_overdrive_mv = %.3f" [expr {1e3 * $least}]]
    puts "least_overdrive_chip = $least_chip"
    puts "short_pulses = $short"
    if {$cdr} {
        puts "cdr_errors = $cdr_errors"
        puts "cdr_chips = $cdr_compared"
    }
}

measure [options $argv]
