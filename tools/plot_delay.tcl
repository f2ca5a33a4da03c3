#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source model/fit.tcl

set config runs/delay.toml
set bench slicer_delay_sweep
set corner typical
set out build/plots/delay
set png doc/slicer_delay.png
set overdrives {3 5 7 10 15 20 30 50}

if {[catch {exec signoff sim $config $bench --corner $corner -j 1 --out $out 2>@1} message]} {
    puts stderr "plot_delay: the run failed: $message"
    exit 1
}
set log [file join $out spec $bench $corner run.log]
if {![file readable $log]} { puts stderr "plot_delay: no $log"; exit 1 }
set in [open $log r]
set text [read $in]
close $in
set wanted {}
foreach overdrive $overdrives { lappend wanted rise_${overdrive}mv_ns fall_${overdrive}mv_ns }
if {[catch {model::figures $text $wanted} figures]} { puts stderr "plot_delay: $figures"; exit 1 }

# the model's law through the 10 mV and 30 mV points, as the model bench fits it
set data [open build/plots/delay.dat w]
puts $data "# overdrive_mv rise_ns fall_ns rise_law_ns fall_law_ns, from $log"
foreach edge {rise fall} {
    set law($edge) [model::delay_law 0.010 [dict get $figures ${edge}_10mv_ns] 0.030 [dict get $figures ${edge}_30mv_ns] 0.5]
}
foreach overdrive $overdrives {
    set line $overdrive
    foreach edge {rise fall} { lappend line [dict get $figures ${edge}_${overdrive}mv_ns] }
    foreach edge {rise fall} {
        lassign $law($edge) t0 k
        lappend line [format %.3f [expr {$t0 + [model::integration_time $k [expr {$overdrive / 1000.0}] 0.5]}]]
    }
    puts $data $line
}
close $data

set script [open build/plots/delay.gp w]
puts $script "set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set output '$png'
set title \"slicer and shaper delay, sharp input step, fast range, $corner (extracted slicer; make plots)\"
set xlabel 'overdrive past the trip point (mV)'
set ylabel 'input step to dout at vdd/2 (ns)'
set logscale x
set xrange \[2.5:60\]
set yrange \[0:*\]
set grid
set key right top box opaque
plot 'build/plots/delay.dat' using 1:2 with points pt 7 lc 1 title 'rising dout', \\
     '' using 1:4 with lines lc 1 title 't0 + k / overdrive, rising', \\
     '' using 1:3 with points pt 5 lc 2 title 'falling dout', \\
     '' using 1:5 with lines lc 2 title 't0 + k / overdrive, falling'"
close $script
if {[catch {exec gnuplot build/plots/delay.gp 2>@1} message]} { puts stderr "plot_delay: gnuplot: $message"; exit 1 }
puts "plot_delay: wrote $png"
