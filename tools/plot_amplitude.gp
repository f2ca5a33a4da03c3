data = 'doc/amplitude_sweep.dat'

set terminal pngcairo size 640,400 font 'sans,9' noenhanced
# one block a corner, headed by the corner's name; the second line names the view
view = system(sprintf("sed -n '2s/^# //p' %s", data))
if (strlen(view) == 0) { print 'plot_amplitude: no view line in ', data; exit status 1 }
stats data using 1 nooutput
corners = STATS_blocks

set output 'doc/amplitude_sweep.png'

set logscale x
set xrange [80:1250]
set xtics (100, 150, 200, 300, 500, 700, 1000)
set grid
set key left top box opaque
set style data linespoints

set multiplot layout 2,1 title sprintf("frame_fast_9's frame at 9%% index against pin amplitude, each locked corner\n%s (make amplitude-sweep)", view) margins 0.1,0.97,0.11,0.87 spacing 0,0.04

set format x ''
set ylabel 'least overdrive (mV)'
set xzeroaxis lt -1
plot for [i=0:corners-1] data index i using 1:4 lw 1.5 pt 7 ps 0.7 title columnheader(1)

set format x '%g'
set xlabel 'carrier amplitude at the pin, high level (mV)'
set ylabel 'chip errors of 32'
set yrange [-1:33]
set ytics 0, 8, 32
set nokey
plot for [i=0:corners-1] data index i using 1:2 lw 1.5 pt 7 ps 0.7 title columnheader(1)

unset multiplot
