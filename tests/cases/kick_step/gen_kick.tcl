#!/usr/bin/env tclsh
# made-up pair of kick_step runs with known kicks, in the columns that the bench writes. both runs
# carry the carrier's ripple on env and thr, thr decaying towards env and two charge steps of
# 40 mV with a fast relaxation; the deciding run adds a kick after each dout edge, and the held
# run keeps o1 and dout still around the steps, decides late between them and takes a small
# offset when o1 is held again; -spike_mv adds an overshoot to both runs during the rise step

array set opt {-file "" -held "" -rise_kick -0.8 -fall_kick 0.5 -end_us 4.8 -chatter 0 -held_edge 0 -held_o1 0 -spike_mv 0}
foreach {key value} $argv { set opt($key) $value }

set tau 8.0
set period [expr {1.0 / 433.92}]
set fall_edge [expr {2.6 + 0.090}]
set rise_edge [expr {4.2 + 0.095}]

proc ramp {u width} { return [expr {$u <= 0 ? 0.0 : ($u >= $width ? 1.0 : $u / $width)}] }

# a kick that builds over 30 ns from 40 ns before its edge and decays with the averager
proc kick {t edge size} {
    set u [expr {$t - $edge + 0.04}]
    return [expr {$u > 0 ? $size * (1 - exp(-$u / 0.03)) * exp(-$u / $::tau) : 0.0}]
}

proc level {t edges first} {
    set value $first
    foreach {edge to} $edges {
        set share [ramp [expr {$t - $edge + 0.01}] 0.02]
        if {$share > 0} { set value [expr {$value + ($to - $value) * $share}] }
    }
    return $value
}

proc write_run {path step held} {
    global opt tau period fall_edge rise_edge
    if {$held} {
        set dout_edges [list 3.33 0.0]
        set o1_edges [list 3.30 0.36]
        if {$opt(-held_edge)} { lappend dout_edges 4.35 1.8 }
    } else {
        set dout_edges [list $fall_edge 0.0 $rise_edge 1.8]
        set o1_edges [list [expr {$fall_edge - 0.05}] 0.36 [expr {$rise_edge - 0.05}] 1.73]
        if {$opt(-chatter)} { lappend dout_edges [expr {$fall_edge + 0.1}] 1.8 [expr {$fall_edge + 0.15}] 0.0 }
    }
    set out [open $path w]
    puts $out [format "%-17s %-17s %-17s %-17s %-17s" time v(dout) v(xdut.env) v(xdut.thr) v(xdut.xslc_o1)]
    set count [expr {int(floor($opt(-end_us) / $step))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * $step}]

        # env less thr, mV
        set x [expr {$t < 1.8 ? 20.0 : 20.0 * exp(-($t - 1.8) / $tau)}]
        foreach {at sign} {2.6 -1 4.2 1} {
            set u [expr {$t - $at}]
            if {$u > 0} { set x [expr {$x + $sign * (40.0 * [ramp $u 0.1] - 0.25 * (1 - exp(-$u / 0.03))) * exp(-$u / $tau)}] }
        }
        set u [expr {$t - 4.2}]
        if {$u > 0 && $u < 0.1} { set x [expr {$x + $opt(-spike_mv) * $u / 0.1}] }
        if {$held} {
            set x [expr {$x + [kick $t 3.33 [expr {0.9 * $opt(-fall_kick)}]] + ($t > 3.65 ? 0.2 : 0.0)}]
        } else {
            set x [expr {$x + [kick $t $fall_edge $opt(-fall_kick)] + [kick $t $rise_edge $opt(-rise_kick)]}]
        }

        set phase [expr {2 * 3.14159265358979 * $t / $period}]
        set envelope [expr {0.972 - 0.00005 * $t + 3.5e-3 * sin($phase)}]
        set thr [expr {0.972 - 0.00005 * $t - $x * 1e-3 + 0.85e-3 * sin($phase - 0.5)}]
        set o1 [level $t $o1_edges 1.73]
        if {$held} { set o1 [expr {$o1 + $opt(-held_o1) * [ramp [expr {$t - 2.6}] 0.1]}] }
        puts $out [format "%.10e %.10e %.10e %.10e %.10e" [expr {$t * 1e-6}] [level $t $dout_edges 1.8] $envelope $thr $o1]
    }
    close $out
}

# the two runs on unequal time steps, as two ngspice runs have
write_run $opt(-file) 0.0002 0
write_run $opt(-held) 0.00017 1
