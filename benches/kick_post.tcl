#!/usr/bin/env tclsh
# kick_step's kick: the deciding run less the held run 0.2 us after each dout edge, less what a
# quadratic fit of their difference over the stretch before the step carries on

source [file join [file dirname [info script]] frame.tcl]

proc fail {message} {
    puts stderr "kick_post: $message"
    exit 1
}

proc options {arguments} {
    array set opt {-file "" -held "" -vdd "" -fall "" -rise "" -fit_us 0.5 -after_us 0.2 -carrier_mhz 433.92 -periods 8 -linear_mv 40}
    foreach {key value} $arguments {
        if {![info exists opt($key)]} { fail "unknown option $key" }
        set opt($key) $value
    }
    if {$opt(-vdd) eq "" && [info exists ::env(SIGNOFF_VDD)]} { set opt(-vdd) $::env(SIGNOFF_VDD) }
    foreach {key name} {-file kick.dat -held held.dat} {
        if {$opt($key) eq "" && [info exists ::env(SIGNOFF_DIR)]} { set opt($key) [file join $::env(SIGNOFF_DIR) $name] }
        if {$opt($key) eq ""} { fail "no waveform file named for $key" }
    }
    foreach key {-vdd -fall -rise -fit_us -after_us -carrier_mhz -periods -linear_mv} {
        if {![string is double -strict $opt($key)] || $opt($key) <= 0} {
            fail "$key needs a positive number, got '$opt($key)'"
        }
    }
    return [array get opt]
}

# time in us, dout in V, env less thr in mV and o1 in V from an ngspice wrdata file with vector names
proc read_wave {path} {
    if {[catch {frame::read_wrdata $path {time v(dout) v(xdut.env) v(xdut.thr) v(xdut.xslc_o1)}} columns]} {
        fail $columns
    }
    lassign $columns times douts envs thrs firsts
    set times [lmap t $times {expr {$t * 1e6}}]
    set moves [lmap env $envs thr $thrs {expr {($env - $thr) * 1e3}}]
    return [dict create path $path times $times douts $douts moves $moves firsts $firsts]
}

# index of the last sample at or before t
proc index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0]} { return -1 }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
    }
    return [expr {[lindex $times $high] <= $t ? $high : $low}]
}

proc value_at {times values t} {
    set i [index_at $times $t]
    set t1 [lindex $times $i]
    set t2 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values $i]
    set v2 [lindex $values [expr {$i + 1}]]
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# samples from a to b, the ends interpolated, as {times values}
proc stretch {wave key a b} {
    set times [dict get $wave times]
    set values [dict get $wave $key]
    if {$a < [lindex $times 0] || $b > [lindex $times end]} {
        fail "[dict get $wave path] does not cover [format %.4f $a] to [format %.4f $b] us"
    }
    set first [expr {[index_at $times $a] + 1}]
    set last [index_at $times $b]
    set ts [concat $a [lrange $times $first $last] $b]
    set vs [concat [value_at $times $values $a] [lrange $values $first $last] [value_at $times $values $b]]
    return [list $ts $vs]
}

# mean over a to b by the trapezoid rule
proc mean {wave key a b} {
    lassign [stretch $wave $key $a $b] ts vs
    set sum 0.0
    foreach t1 [lrange $ts 0 end-1] t2 [lrange $ts 1 end] v1 [lrange $vs 0 end-1] v2 [lrange $vs 1 end] {
        set sum [expr {$sum + ($v1 + $v2) * ($t2 - $t1) / 2.0}]
    }
    return [expr {$sum / ($b - $a)}]
}

proc swing {wave key a b} {
    lassign [stretch $wave $key $a $b] ts vs
    return [expr {[tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]}]
}

# difference of the two runs' env less thr over a window of whole carrier periods, where the
# carrier's ripple drops out
proc difference {decided held a b} {
    return [expr {[mean $decided moves $a $b] - [mean $held moves $a $b]}]
}

# least-squares quadratic in u = t - b through the differences over whole blocks that end at b;
# returns {c0 c1 c2} for the mean over a block centred on u
proc fit {decided held a b block} {
    set count [expr {int(floor(($b - $a) / $block + 1e-9))}]
    if {$count < 6} { fail "the stretch from [format %.4f $a] to [format %.4f $b] us holds fewer than six blocks" }
    set m [lrepeat 5 0.0]
    set r [lrepeat 3 0.0]
    for {set j 1} {$j <= $count} {incr j} {
        set to [expr {$b - ($j - 1) * $block}]
        set from [expr {$to - $block}]
        set u [expr {($from + $to) / 2.0 - $b}]
        set value [difference $decided $held $from $to]
        for {set k 0} {$k < 5} {incr k} { lset m $k [expr {[lindex $m $k] + $u ** $k}] }
        for {set k 0} {$k < 3} {incr k} { lset r $k [expr {[lindex $r $k] + $value * $u ** $k}] }
    }
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        lappend matrix [list [lindex $m $row] [lindex $m [expr {$row + 1}]] [lindex $m [expr {$row + 2}]] [lindex $r $row]]
    }
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set head [lindex $matrix $pivot $pivot]
        if {abs($head) < 1e-30} { fail "the fit from [format %.4f $a] to [format %.4f $b] us is singular" }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {[lindex $matrix $row $pivot] / $head}]
            for {set column $pivot} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    return [lmap row {0 1 2} {expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}}]
}

# times at which dout crosses a level from a to b, each with its direction
proc edges {wave level a b} {
    set times [dict get $wave times]
    set douts [dict get $wave douts]
    set found {}
    set first [expr {max([index_at $times $a], 0)}]
    set last [index_at $times $b]
    for {set i $first} {$i < $last} {incr i} {
        set v1 [lindex $douts $i]
        set v2 [lindex $douts [expr {$i + 1}]]
        if {($v1 - $level) * ($v2 - $level) < 0 || ($v1 != $level && $v2 == $level)} {
            set t1 [lindex $times $i]
            set t2 [lindex $times [expr {$i + 1}]]
            lappend found [format %.4f [expr {$t1 + ($t2 - $t1) * ($level - $v1) / ($v2 - $v1)}]] [expr {$v2 > $v1 ? "rise" : "fall"}]
        }
    }
    return $found
}

proc measure {opt_list} {
    array set opt $opt_list
    set decided [read_wave $opt(-file)]
    set held [read_wave $opt(-held)]
    set level [expr {$opt(-vdd) / 2.0}]
    set block [expr {$opt(-periods) / $opt(-carrier_mhz)}]
    set half [expr {$block / 2.0}]
    if {$opt(-fall) == $opt(-rise)} { fail "the fall and rise steps need two times" }
    set end [expr {min([lindex [dict get $decided times] end], [lindex [dict get $held times] end])}]

    # the deciding run makes one dout edge of the step's own direction before the next step, and
    # the held run none from the start of the fit to the end of the window, with o1 still
    set results {}
    foreach {name step} [list fall $opt(-fall) rise $opt(-rise)] {
        set next $end
        foreach other [list $opt(-fall) $opt(-rise)] {
            if {$other > $step && $other < $next} { set next $other }
        }
        set found [edges $decided $level $step $next]
        if {[llength $found] != 2 || [lindex $found 1] ne $name} {
            fail "the deciding run's dout made [expr {[llength $found] / 2}] edges ([join $found { }]) between the $name step at $step us and $next us, not one $name"
        }
        set t [expr {[lindex $found 0] + $opt(-after_us)}]
        if {$t + $half >= $next} {
            fail "the $name step's window ends at [format %.4f [expr {$t + $half}]] us, after the next step or the waveform's end at $next us"
        }
        set from [expr {$step - $opt(-fit_us)}]
        set held_found [edges $held $level $from [expr {$t + $half}]]
        if {[llength $held_found]} { fail "the held run's dout crossed [format %.3f $level] V at [lindex $held_found 0] us, around the $name step at $step us" }
        # beyond about 40 mV of env less thr the pair gives one folding node more current than
        # its source, and the fold's recovery then depends on o1, which the held run changes
        for {set to [expr {$t + $half}]} {$to - $block >= $from} {set to [expr {$to - $block}]} {
            set level_mv [mean $held moves [expr {$to - $block}] $to]
            if {abs($level_mv) > $opt(-linear_mv)} {
                fail "the held run's env less thr reached [format %.1f $level_mv] mV at [format %.3f $to] us around the $name step at $step us, beyond the $opt(-linear_mv) mV over which the two runs can be subtracted"
            }
        }
        set decided_swing [expr {abs([mean $decided firsts [expr {$t - $half}] [expr {$t + $half}]] - [mean $decided firsts [expr {$step - $block}] $step])}]
        set held_swing [swing $held firsts $from [expr {$t + $half}]]
        if {$held_swing > 0.1 * $decided_swing} {
            fail "the held run's o1 moved [format %.3f $held_swing] V around the $name step at $step us, against [format %.3f $decided_swing] V in the deciding run"
        }

        lassign [fit $decided $held $from $step $block] c0 c1 c2
        set u [expr {$t - $step}]
        set carried [expr {$c0 + $c1 * $u + $c2 * $u * $u}]
        dict set results $name [expr {[difference $decided $held [expr {$t - $half}] [expr {$t + $half}]] - $carried}]
        dict set results ${name}_delay [expr {([lindex $found 0] - $step) * 1e3}]
        dict set results ${name}_swing $decided_swing
        dict set results ${name}_held $held_swing
    }
    set rise [dict get $results rise]
    set fall [dict get $results fall]
    puts "kick_rise_mv = [format %.4f $rise]"
    puts "kick_fall_mv = [format %.4f $fall]"
    puts "kick_mv = [format %.4f [expr {max(abs($rise), abs($fall))}]]"
    puts "kick_rise_delay_ns = [format %.1f [dict get $results rise_delay]]"
    puts "kick_fall_delay_ns = [format %.1f [dict get $results fall_delay]]"
    puts "o1_swing_v = [format %.3f [expr {min([dict get $results rise_swing], [dict get $results fall_swing])}]]"
    puts "o1_held_v = [format %.4f [expr {max([dict get $results rise_held], [dict get $results fall_held])}]]"
}

measure [options $argv]
