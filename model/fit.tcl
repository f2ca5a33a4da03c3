# reading ngspice output and fitting the model's parameters

namespace eval model {}

# figures printed as "name = number"; every wanted name must be there, once, as a number
proc model::figures {text wanted} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $wanted} continue
            if {![string is double -strict $value]} { error "$name is no number: '$value'" }
            if {[dict exists $found $name]} { error "$name printed twice" }
            dict set found $name $value
        }
    }
    foreach name $wanted {
        if {![dict exists $found $name]} { error "no figure $name" }
    }
    return $found
}

# columns of an ngspice wrdata file with vector names, as lists
proc model::read_columns {path wanted} {
    if {![file readable $path]} { error "cannot read $path" }
    set in [open $path r]
    set header ""
    while {[gets $in header] >= 0 && [string match "#*" $header]} {}
    set names [regexp -all -inline {\S+} $header]
    set at {}
    foreach want $wanted {
        set column [lsearch -exact $names $want]
        if {$column < 0} { close $in; error "$path has no column $want" }
        lappend at $column
    }
    foreach i [lsearch -all $wanted *] { set data($i) {} }
    set line_number 1
    while {[gets $in line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} { close $in; error "$path:$line_number: [llength $fields] fields" }
        set i 0
        foreach at_column $at {
            set value [lindex $fields $at_column]
            if {![string is double -strict $value]} { close $in; error "$path:$line_number: '$value' is no number" }
            lappend data($i) $value
            incr i
        }
    }
    close $in
    if {[llength $data(0)] < 2} { error "$path holds fewer than two samples" }
    return [lmap i [lsearch -all $wanted *] { set data($i) }]
}

# first-order time constant from a step response: the time from the step to 63.2% of the way
# from the level before the step to the final level, the last sample's unless given
proc model::time_constant {times values t_step {final ""}} {
    set before ""
    foreach t $times v $values {
        if {$t > $t_step} break
        set before $v
    }
    if {$before eq ""} { error "no sample before the step at $t_step s" }
    if {$final eq ""} { set final [lindex $values end] }
    set level [expr {$before + 0.632 * ($final - $before)}]
    set rising [expr {$final > $before}]
    set previous_t ""
    foreach t $times v $values {
        if {$t <= $t_step} { set previous_t $t; set previous_v $v; continue }
        if {($rising && $v >= $level) || (!$rising && $v <= $level)} {
            if {$previous_t eq "" || $previous_t < $t_step} { return [expr {$t - $t_step}] }
            set at [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            return [expr {$at - $t_step}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "the response never reaches 63% of its step"
}

# samples inside [from, to], as {times values}
proc model::window {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t < $from} continue
        if {$t > $to} break
        lappend kept_times $t
        lappend kept_values $v
    }
    if {[llength $kept_times] < 2} { error "fewer than two samples between $from and $to s" }
    return [list $kept_times $kept_values]
}

# running mean over a window of span seconds on a uniform grid, centred on each sample; the
# carrier period takes out its ripple
proc model::running_mean {times values span} {
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    for {set i 1} {$i < $count} {incr i} {
        set gap [expr {[lindex $times $i] - [lindex $times $i-1]}]
        if {abs($gap - $step) > 1e-3 * $step} { error "samples are not on a uniform grid near [lindex $times $i] s" }
    }
    set width [expr {max(1, int(round($span / $step)))}]
    set half [expr {$width / 2}]
    if {$width >= $count} { error "a mean over $span s needs more than $count samples" }
    set sum 0.0
    foreach v [lrange $values 0 $width-1] { set sum [expr {$sum + $v}] }
    set mean_times {}
    set means {}
    for {set i 0} {$i + $width <= $count} {incr i} {
        lappend mean_times [lindex $times [expr {$i + $half}]]
        lappend means [expr {$sum / $width}]
        if {$i + $width < $count} {
            set sum [expr {$sum - [lindex $values $i] + [lindex $values [expr {$i + $width}]]}]
        }
    }
    return [list $mean_times $means]
}

# the hold node falls as the sink's slew times 1 - exp(-excess / v_tail), the follower's
# current dying away exponentially with env's excess over its settled level. Time to fall
# 63.2% of a step of height:
proc model::decay_time {height slew v_tail} {
    set x0 [expr {$height / $v_tail}]
    set x1 [expr {0.368 * $x0}]
    if {$x0 > 600} { return [expr {0.632 * $height / $slew}] }
    return [expr {$v_tail / $slew * log((exp($x0) - 1.0) / (exp($x1) - 1.0))}]
}

# v_tail of that law from a measured 63% fall time
proc model::decay_tail {height slew fall_time} {
    if {$height <= 0 || $slew <= 0} { error "a decay needs a positive step and slew" }
    set fastest [expr {0.632 * $height / $slew}]
    if {$fall_time <= $fastest} {
        error "the fall takes [format %.3g $fall_time] s, no longer than the slew alone allows ([format %.3g $fastest] s)"
    }
    set low [expr {$height * 1e-4}]
    set high [expr {$height * 1e4}]
    if {[model::decay_time $height $slew $high] < $fall_time} { error "the fall is too slow for the law" }
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[model::decay_time $height $slew $middle] < $fall_time} { set low $middle } else { set high $middle }
    }
    return [expr {sqrt($low * $high)}]
}

# the slicer integrates its overdrive past the trip point until it reaches k (V s); the input
# ramps from the trip point to od in ramp seconds. Time from the trip point to the decision:
proc model::integration_time {k od ramp} {
    if {$ramp > 0 && $k < $od * $ramp / 2.0} { return [expr {sqrt(2.0 * $k * $ramp / $od)}] }
    return [expr {$k / $od + $ramp / 2.0}]
}

# delay law t0 + k / od from delays at two overdrives, with the input's ramp; returns {t0 k}
proc model::delay_law {od1 delay1 od2 delay2 ramp} {
    if {$od1 <= 0 || $od2 <= 0 || $od1 == $od2} { error "overdrives $od1 and $od2 give no law" }
    if {$od1 > $od2} {
        lassign [list $od2 $delay2 $od1 $delay1] od1 delay1 od2 delay2
    }
    set spread [expr {$delay1 - $delay2}]
    if {$spread <= 0} { error "delay does not fall with overdrive ($delay1 s at $od1 V, $delay2 s at $od2 V)" }

    # the spread rises with k, so bisect
    set low 0.0
    set high [expr {$spread / (1.0 / $od1 - 1.0 / $od2) * 2.0 + $od2 * $ramp}]
    for {set i 0} {$i < 200} {incr i} {
        set k [expr {($low + $high) / 2.0}]
        set trial [expr {[model::integration_time $k $od1 $ramp] - [model::integration_time $k $od2 $ramp]}]
        if {$trial < $spread} { set low $k } else { set high $k }
    }
    set k [expr {($low + $high) / 2.0}]
    set t0 [expr {$delay1 - [model::integration_time $k $od1 $ramp]}]
    return [list $t0 $k]
}

# worst relative error of the model's delays against the transistors', in percent
proc model::delay_error_pct {transistor model} {
    if {[llength $transistor] != [llength $model] || ![llength $transistor]} {
        error "delays do not pair up: {$transistor} and {$model}"
    }
    set worst ""
    foreach reference $transistor modelled $model {
        if {$reference <= 0 || $modelled <= 0} { error "a delay is not positive: $reference, $modelled" }
        set error [expr {100.0 * abs($modelled - $reference) / $reference}]
        if {$worst eq "" || $error > $worst} { set worst $error }
    }
    return $worst
}

# a model frame run: edges of dout and each counted chip's least overdrive, as the testbench
# writes them ("initial L", "edge T_NS L", "chip K V", "end T_NS")
proc model::read_frame {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set in [open $path r]
    set initial ""
    set edges {}
    set least {}
    set strobes {}
    set end_time ""
    set line_number 0
    while {[gets $in line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        set values [lrange $fields 1 end]
        foreach value $values {
            if {![string is double -strict $value]} { close $in; error "$path:$line_number: '$value' is no number" }
        }
        switch -- [lindex $fields 0]/[llength $values] {
            initial/1 { set initial [lindex $values 0] }
            edge/2 { lappend edges [list [expr {[lindex $values 0] * 1e-9}] [expr {int([lindex $values 1])}]] }
            chip/2 { lappend least [lindex $values 0] [lindex $values 1] }
            cdr/2 { lappend strobes [list [expr {[lindex $values 0] * 1e-9}] [expr {int([lindex $values 1])}]] }
            end/1 { set end_time [expr {[lindex $values 0] * 1e-9}] }
            default { close $in; error "$path:$line_number: cannot read '$line'" }
        }
    }
    close $in
    if {$initial eq "" || $end_time eq ""} { error "$path is cut short" }
    return [dict create initial $initial edges $edges least $least strobes $strobes end $end_time]
}

# errors, chips and least overdrive (V) of a model frame, counted as the transistor frames are
proc model::count {frame chips chip counted} {
    set latency [frame::latency [dict get $frame edges] $chips $chip $chip]
    lassign [frame::chip_errors [dict get $frame edges] [dict get $frame initial] $chips $chip $chip \
        $counted $latency [dict get $frame end]] errors seen
    set least ""
    set least_chip ""
    foreach {k value} [dict get $frame least] {
        if {$least eq "" || $value < $least} { set least $value; set least_chip [expr {int($k) + 1}] }
    }
    if {$least eq ""} { error "the frame holds no counted chip" }

    # the clock recovery's chips, on its clock of 250.75 ns; without a latency none can be placed
    if {$latency eq ""} {
        lassign [list $counted 0] cdr_errors cdr_chips
    } else {
        lassign [frame::cdr_errors [dict get $frame strobes] $chips $chip $chip $counted $latency 250.75e-9] \
            cdr_errors cdr_chips
    }
    return [dict create errors $errors chips $seen latency $latency least $least least_chip $least_chip \
        cdr_errors $cdr_errors cdr_chips $cdr_chips]
}
