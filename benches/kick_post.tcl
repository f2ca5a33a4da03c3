#!/usr/bin/env tclsh
# move of env less thr against each slicer decision in the kick_step bench. each move is the change
# across a step less the motion that a quadratic fit of the stretch before the step carries on,
# and the kick is a crossing step's move less that of the reference step of the same charge

proc fail {message} {
    puts stderr "kick_post: $message"
    exit 1
}

proc options {arguments} {
    array set opt {-file "" -vdd "" -rise "" -fall "" -reference_up "" -reference_down ""
        -fit_us 0.6 -after_us 0.2 -carrier_mhz 433.92 -periods 8}
    foreach {key value} $arguments {
        if {![info exists opt($key)]} { fail "unknown option $key" }
        set opt($key) $value
    }
    if {$opt(-vdd) eq "" && [info exists ::env(SIGNOFF_VDD)]} { set opt(-vdd) $::env(SIGNOFF_VDD) }
    if {$opt(-file) eq "" && [info exists ::env(SIGNOFF_DIR)]} {
        set opt(-file) [file join $::env(SIGNOFF_DIR) kick.dat]
    }
    if {$opt(-file) eq ""} { fail "no waveform file named" }
    foreach key {-vdd -rise -fall -reference_up -reference_down -fit_us -after_us -carrier_mhz -periods} {
        if {![string is double -strict $opt($key)] || $opt($key) <= 0} {
            fail "$key needs a positive number, got '$opt($key)'"
        }
    }
    return [array get opt]
}

# time in us and env less thr in mV from an ngspice wrdata file with vector names, and dout in V
proc read_wave {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set line_number 1
    while {[set count [gets $in header]] >= 0 && [string match "#*" $header]} { incr line_number }
    if {$count < 0} { close $in; fail "$path is empty" }
    set names [regexp -all -inline {\S+} $header]
    set at {}
    foreach want {time v(dout) v(xdut.env) v(xdut.thr)} {
        set column [lsearch -exact $names $want]
        if {$column < 0} { close $in; fail "$path has no column $want" }
        lappend at $column
    }
    lassign $at time_at dout_at env_at thr_at
    set times {}; set douts {}; set moves {}
    while {[gets $in line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} { close $in; fail "$path:$line_number: [llength $fields] fields" }
        foreach field $fields {
            if {![string is double -strict $field]} { close $in; fail "$path:$line_number: '$field' is no number" }
        }
        set t [expr {[lindex $fields $time_at] * 1e6}]
        if {[llength $times] && $t <= [lindex $times end]} { close $in; fail "$path:$line_number: time does not increase" }
        lappend times $t
        lappend douts [lindex $fields $dout_at]
        lappend moves [expr {([lindex $fields $env_at] - [lindex $fields $thr_at]) * 1e3}]
    }
    close $in
    if {[llength $times] < 2} { fail "$path holds fewer than two samples" }
    return [list $times $douts $moves]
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
proc stretch {times values a b} {
    if {$a < [lindex $times 0] || $b > [lindex $times end]} {
        fail "the waveform ends before [format %.4f $b] us or starts after [format %.4f $a] us"
    }
    set first [expr {[index_at $times $a] + 1}]
    set last [index_at $times $b]
    set ts [concat $a [lrange $times $first $last] $b]
    set vs [concat [value_at $times $values $a] [lrange $values $first $last] [value_at $times $values $b]]
    return [list $ts $vs]
}

# mean over a to b by the trapezoid rule
proc mean {times values a b} {
    lassign [stretch $times $values $a $b] ts vs
    set sum 0.0
    foreach t1 [lrange $ts 0 end-1] t2 [lrange $ts 1 end] v1 [lrange $vs 0 end-1] v2 [lrange $vs 1 end] {
        set sum [expr {$sum + ($v1 + $v2) * ($t2 - $t1) / 2.0}]
    }
    return [expr {$sum / ($b - $a)}]
}

# least-squares quadratic in u = t - origin through the means of whole blocks of carrier periods
# that end at b, so that the carrier's ripple drops out of the fit; returns {c0 c1 c2}
proc fit {times values a b block origin} {
    set count [expr {int(floor(($b - $a) / $block + 1e-9))}]
    if {$count < 6} { fail "the stretch from [format %.4f $a] to [format %.4f $b] us holds fewer than six blocks" }
    set m [lrepeat 5 0.0]
    set r [lrepeat 3 0.0]
    for {set j 1} {$j <= $count} {incr j} {
        set to [expr {$b - ($j - 1) * $block}]
        set from [expr {$to - $block}]
        set u [expr {($from + $to) / 2.0 - $origin}]
        set value [mean $times $values $from $to]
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
    lassign [lmap row {0 1 2} {expr {[lindex $matrix $row 3] / [lindex $matrix $row $row]}}] c0 c1 c2

    # a block's mean of the quadratic exceeds its value at the block's middle by c2 h^2 / 12
    return [list [expr {$c0 - $c2 * $block * $block / 12.0}] $c1 $c2]
}

# times at which dout crosses a level from a to b, each with its direction
proc edges {times douts level a b} {
    set found {}
    set first [expr {max([index_at $times $a], 0)}]
    set last [index_at $times $b]
    for {set i $first} {$i < $last} {incr i} {
        set v1 [lindex $douts $i]
        set v2 [lindex $douts [expr {$i + 1}]]
        if {($v1 - $level) * ($v2 - $level) < 0 || ($v1 != $level && $v2 == $level)} {
            set t1 [lindex $times $i]
            set t2 [lindex $times [expr {$i + 1}]]
            lappend found [expr {$t1 + ($t2 - $t1) * ($level - $v1) / ($v2 - $v1)}] [expr {$v2 > $v1 ? "rise" : "fall"}]
        }
    }
    return $found
}

# move across a step to time t, less the motion that the stretch before the step carries on
proc move {times moves step t opt_list} {
    array set opt $opt_list
    set half [expr {$opt(-periods) / $opt(-carrier_mhz) / 2.0}]
    lassign [fit $times $moves [expr {$step - $opt(-fit_us)}] $step [expr {2 * $half}] $step] c0 c1 c2
    set u [expr {$t - $step}]
    set carried [expr {$c0 + $c1 * $u + $c2 * ($u * $u + $half * $half / 3.0)}]
    return [expr {[mean $times $moves [expr {$t - $half}] [expr {$t + $half}]] - $carried}]
}

proc measure {opt_list} {
    array set opt $opt_list
    lassign [read_wave $opt(-file)] times douts moves
    set level [expr {$opt(-vdd) / 2.0}]
    set half [expr {$opt(-periods) / $opt(-carrier_mhz) / 2.0}]
    set steps [lsort -real [list $opt(-rise) $opt(-fall) $opt(-reference_up) $opt(-reference_down)]]
    if {[llength [lsort -unique -real $steps]] != 4} { fail "the four steps need four times" }
    foreach step $steps {
        if {$step - $opt(-fit_us) < [lindex $times 0]} { fail "the stretch before the step at $step us starts before the waveform" }
    }

    # a crossing step brings one dout edge of its own direction before the next step, and its
    # reference step none from the start of its fit to the end of its window
    set results {}
    foreach {name step reference direction} [list rise $opt(-rise) $opt(-reference_up) rise fall $opt(-fall) $opt(-reference_down) fall] {
        set next [lindex $times end]
        foreach other $steps {
            if {$other > $step && $other < $next} { set next $other }
        }
        set found [edges $times $douts $level $step $next]
        if {[llength $found] != 2 || [lindex $found 1] ne $direction} {
            fail "dout made [expr {[llength $found] / 2}] edges ([join $found { }]) between the $name step at $step us and $next us, not one $direction"
        }
        set delay [expr {[lindex $found 0] - $step}]
        set t [expr {[lindex $found 0] + $opt(-after_us)}]
        if {$t + $half >= $next} {
            fail "the $name step's window ends at [format %.4f [expr {$t + $half}]] us, after the next step or the waveform's end at $next us"
        }
        set own [move $times $moves $step $t $opt_list]
        set reference_t [expr {$reference + $delay + $opt(-after_us)}]
        set reference_found [edges $times $douts $level [expr {$reference - $opt(-fit_us)}] [expr {$reference_t + $half}]]
        if {[llength $reference_found]} { fail "dout crossed [format %.3f $level] V at [lindex $reference_found 0] us, around the reference step at $reference us" }
        set paired [move $times $moves $reference $reference_t $opt_list]
        if {abs($paired) < 1.0 || ($paired > 0) != ($direction eq "rise")} {
            fail "the reference step at $reference us moved env less thr by [format %.3f $paired] mV, too little or the wrong way"
        }
        dict set results $name [expr {$own - $paired}]
        dict set results ${name}_delay [expr {$delay * 1e3}]
        dict set results ${name}_step $paired
    }
    set rise [dict get $results rise]
    set fall [dict get $results fall]
    puts "kick_rise_mv = [format %.4f $rise]"
    puts "kick_fall_mv = [format %.4f $fall]"
    puts "kick_mv = [format %.4f [expr {max(abs($rise), abs($fall))}]]"
    puts "step_up_mv = [format %.3f [dict get $results rise_step]]"
    puts "step_down_mv = [format %.3f [dict get $results fall_step]]"
    puts "kick_rise_delay_ns = [format %.1f [dict get $results rise_delay]]"
    puts "kick_fall_delay_ns = [format %.1f [dict get $results fall_delay]]"
}

measure [options $argv]
