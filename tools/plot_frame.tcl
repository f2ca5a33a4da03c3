#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source runs/record.tcl
source benches/frame.tcl
source model/fit.tcl

set config signoff/haste_slicer.toml
set bench frame_fast_9
set corner slow_cold
set chip_us 2.0
set out build/plots/frame
set png doc/frame_slow_cold.png

# last preamble chips and first counted chips; the carrier is off for the first chip
set shown_preamble 6
set shown_counted 10
set counted_us [expr {$chip_us * (1 + $frame::preamble)}]
set from_us [expr {$counted_us - $shown_preamble * $chip_us}]
set to_us [expr {$counted_us + $shown_counted * $chip_us}]

set result [record::sim [list signoff sim $config $bench --corner $corner --out $out]]
set views [record::netlists $out]
if {[dict get $result exit_code] != 0 || [llength $record::failures]} {
    puts stderr "plot_frame: the run failed, so no plot is drawn"
    exit 1
}

# corner conditions for the title
set conditions ""
foreach table [record::tables $config corner] {
    if {[dict get $table name] ne $corner} continue
    set conditions "[dict get $table process], [dict get $table vdd] V, [dict get $table temp] C"
    if {[dict exists $table res]} { append conditions ", R and C [dict get $table res]" }
}
if {$conditions eq ""} { puts stderr "plot_frame: no corner $corner in $config"; exit 1 }
set extracted [lmap view $views { expr {[lindex $view 1] eq "extracted" ? [lindex $view 0] : [continue]} }]
set schematic [lmap view $views { expr {[lindex $view 1] eq "schematic" ? [lindex $view 0] : [continue]} }]
set view_text [expr {[llength $extracted] ? "[record::series $extracted] extracted" : "schematic only"}]
if {[llength $extracted] && [llength $schematic]} { append view_text ", other blocks schematic" }

# waveforms inside the window, time in us
file mkdir build/plots
set wave [file join $out spec $bench $corner frame.dat]
if {![file readable $wave]} { puts stderr "plot_frame: no $wave"; exit 1 }
if {[catch {model::read_columns $wave {time v(dout) v(xdut.env) v(xdut.thr)}} columns]} {
    puts stderr "plot_frame: $columns"
    exit 1
}
set window [open build/plots/frame_window.dat w]
puts $window "# time_us dout_v env_v thr_v from $wave"
set rows 0
lassign $columns times douts envs thrs
foreach t $times dout_v $douts env_v $envs thr_v $thrs {
    set t [expr {1e6 * $t}]
    if {$t < $from_us || $t > $to_us} continue
    puts $window "[format %.4f $t] $dout_v $env_v $thr_v"
    incr rows
}
close $window
if {$rows < 100} { puts stderr "plot_frame: $wave holds only $rows samples in the window"; exit 1 }

# carrier envelope at the pin, in mV, from the frame's source
set pwl build/frames/$bench.pwl
if {![file readable $pwl]} { puts stderr "plot_frame: no $pwl"; exit 1 }
set in [open $pwl r]
set points {}
while {[gets $in line] >= 0} {
    if {[string match +* $line]} { set points [concat $points [string map {) " "} [string range $line 1 end]]] }
}
close $in
if {[llength $points] < 4 || [llength $points] % 2} { puts stderr "plot_frame: $pwl holds no pwl points"; exit 1 }
foreach value $points {
    if {![string is double -strict $value]} { puts stderr "plot_frame: $pwl: unparsed point '$value'"; exit 1 }
}
set envelope [open build/plots/frame_carrier.dat w]
puts $envelope "# time_us carrier_mv from $pwl"
foreach {t v} $points {
    puts $envelope "[format %.4f [expr {1e6 * $t}]] [format %.3f [expr {1e3 * $v}]]"
}
close $envelope

set script [open build/plots/frame.gp w]
puts $script "set terminal pngcairo size 800,500 font 'sans,9' noenhanced
set output '$png'
set multiplot layout 3,1 title '$bench at $corner ($conditions), $view_text' margins 0.09,0.97,0.09,0.91 spacing 0,0.03
set xrange \[$from_us:$to_us\]
set xtics $chip_us
set grid xtics
set format x ''
set arrow from $counted_us, graph 0 to $counted_us, graph 1 nohead dashtype 2 lc rgb 'gray40'
set key top right horizontal box opaque
set offsets 0, 0, graph 0.3, graph 0.05

set ylabel 'carrier at pin (mV)'
set label 1 'counted chips' at $counted_us, graph 0.88 offset 1,0
plot 'build/plots/frame_carrier.dat' using 1:2 with lines lw 1.5 lc rgb 'black' title 'envelope'
unset label 1

set ylabel 'env, thr (V)'
plot 'build/plots/frame_window.dat' using 1:3 with lines lw 1.5 lc rgb '#1f77b4' title 'env', \\
     '' using 1:4 with lines lw 1.5 lc rgb '#d62728' title 'thr'

set format x '%g'
set xlabel 'time (us)'
set ylabel 'dout (V)'
set yrange \[-0.2:2.4\]
plot 'build/plots/frame_window.dat' using 1:2 with lines lw 1.5 lc rgb '#2ca02c' title 'dout'
unset multiplot"
close $script

exec gnuplot build/plots/frame.gp 2>@1
puts "wrote $png from [file join $out spec $bench $corner] ([format %.0f [dict get $result cpu]] s of cpu)"
