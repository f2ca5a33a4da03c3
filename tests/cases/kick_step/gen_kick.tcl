#!/usr/bin/env tclsh
# made-up kick_step waveform with known kicks, in the columns that the bench writes: the
# carrier's ripple on env and thr, thr decaying towards env, four charge steps of 10.5 mV with
# their fast relaxation, the kick after each of the two crossings, and dout's edges

array set opt {-file "" -rise_kick -0.8 -fall_kick 0.5 -end_us 7.0 -chatter 0 -reference_edge 0}
foreach {key value} $argv { set opt($key) $value }

set tau 8.0
set steps {3.4 1 4.4 -1 5.4 -1 6.4 1}
set edges [list [expr {5.4 + 0.060}] fall [expr {6.4 + 0.085}] rise]
if {$opt(-chatter)} { lappend edges [expr {5.4 + 0.160}] rise [expr {5.4 + 0.210}] fall }
if {$opt(-reference_edge)} { lappend edges [expr {4.4 + 0.070}] fall [expr {4.4 + 0.120}] rise }
set kicks [list [expr {5.4 + 0.060}] $opt(-fall_kick) [expr {6.4 + 0.085}] $opt(-rise_kick)]

proc ramp {u width} { return [expr {$u <= 0 ? 0.0 : ($u >= $width ? 1.0 : $u / $width)}] }

set out [open $opt(-file) w]
puts $out [format "%-17s %-17s %-17s %-17s" time v(dout) v(xdut.env) v(xdut.thr)]
set period [expr {1.0 / 433.92}]
set count [expr {int(round($opt(-end_us) / 0.0002))}]
for {set n 0} {$n <= $count} {incr n} {
    set t [expr {$n * 0.0002}]

    # env less thr, mV
    set x [expr {$t < 2.5 ? 5.0 : 5.0 * exp(-($t - 2.5) / $tau)}]
    foreach {step sign} $steps {
        set u [expr {$t - $step}]
        if {$u > 0} {
            set x [expr {$x + $sign * (10.5 * [ramp $u 0.02] - 0.25 * (1 - exp(-$u / 0.03))) * exp(-$u / $tau)}]
        }
    }
    foreach {edge kick} $kicks {
        set u [expr {$t - $edge + 0.04}]
        if {$u > 0} { set x [expr {$x + $kick * (1 - exp(-$u / 0.03)) * exp(-$u / $tau)}] }
    }

    set phase [expr {2 * 3.14159265358979 * $t / $period}]
    set envelope [expr {0.972 - 0.00005 * $t + 3.5e-3 * sin($phase)}]
    set thr [expr {0.972 - 0.00005 * $t - $x * 1e-3 + 0.85e-3 * sin($phase - 0.5)}]

    set dout 1.8
    foreach {edge direction} [lsort -stride 2 -real -index 0 $edges] {
        set level [expr {$direction eq "rise" ? 1.8 : 0.0}]
        set from [expr {1.8 - $level}]
        set share [ramp [expr {$t - $edge + 0.0005}] 0.001]
        if {$share > 0} { set dout [expr {$from + ($level - $from) * $share}] }
    }
    puts $out [format "%.10e %.10e %.10e %.10e" [expr {$t * 1e-6}] $dout $envelope $thr]
}
close $out
