# kick_step's measurement on made-up waveforms with known kicks (tests/cases/kick_step/gen_kick.tcl)

set kick_work [file join $root build tests kick_step]
file delete -force $kick_work
file mkdir $kick_work

proc kick_wave {name args} {
    set path [file join $::kick_work $name.dat]
    exec [info nameofexecutable] [file join $::root tests cases kick_step gen_kick.tcl] -file $path {*}$args
    return $path
}

proc kick_post {path} {
    set command [list [info nameofexecutable] [file join $::root benches kick_post.tcl] -file $path -vdd 1.8 \
        -reference_up 3.4 -reference_down 4.4 -fall 5.4 -rise 6.4]
    set code [catch {exec {*}$command 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $code $figures $output]
}

# each kick has decayed with the 8 us averager for the 0.24 us from its onset to the measurement
set held [expr {exp(-0.24 / 8.0)}]

foreach {name rise fall} {larger_at_rise -0.8 0.5 larger_at_fall 0.3 -1.2 none 0 0} {
    lassign [kick_post [kick_wave $name -rise_kick $rise -fall_kick $fall]] code figures output
    set wanted [list kick_rise_mv [expr {$rise * $held}] kick_fall_mv [expr {$fall * $held}] \
        kick_mv [expr {max(abs($rise), abs($fall)) * $held}] kick_fall_delay_ns 60.0 kick_rise_delay_ns 85.0]
    set ok [expr {!$code}]
    foreach {figure value} $wanted {
        if {![dict exists $figures $figure] || abs([dict get $figures $figure] - $value) > 0.005} { set ok 0 }
    }
    report kick_step_known_answer_$name $ok $output
}

lassign [kick_post [kick_wave chatter -chatter 1]] code figures output
report kick_step_chatter_fails [expr {$code != 0 && ![dict exists $figures kick_mv] && [string match "*3 edges*" $output]}] $output
lassign [kick_post [kick_wave reference_edge -reference_edge 1]] code figures output
report kick_step_edge_at_reference_fails [expr {$code != 0 && ![dict exists $figures kick_mv]}] $output
lassign [kick_post [kick_wave short -end_us 6.5]] code figures output
report kick_step_short_wave_fails [expr {$code != 0 && ![dict exists $figures kick_mv]}] $output

set path [kick_wave garbled]
set channel [open $path a]
puts $channel "7.0002000000e-06 1.8 0.9x7 0.97"
close $channel
lassign [kick_post $path] code figures output
report kick_step_garbled_fails [expr {$code != 0 && ![dict exists $figures kick_mv]}] $output
lassign [kick_post [file join $kick_work no_such.dat]] code figures output
report kick_step_missing_wave_fails [expr {$code != 0 && ![dict exists $figures kick_mv]}] $output
