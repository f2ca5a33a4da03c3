# kick_step's measurement on made-up pairs of runs with known kicks (tests/cases/kick_step/gen_kick.tcl)

set kick_work [file join $root build tests kick_step]
file delete -force $kick_work
file mkdir $kick_work

proc kick_runs {name args} {
    set decided [file join $::kick_work $name.dat]
    set held [file join $::kick_work ${name}_held.dat]
    exec [info nameofexecutable] [file join $::root tests cases kick_step gen_kick.tcl] -file $decided -held $held {*}$args
    return [list $decided $held]
}

proc kick_post {paths} {
    lassign $paths decided held
    set command [list [info nameofexecutable] [file join $::root benches kick_post.tcl] -file $decided -held $held \
        -vdd 1.8 -fall 2.6 -rise 4.2]
    set code [catch {exec {*}$command 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $code $figures $output]
}

# each kick has decayed with the 8 us averager for the 0.24 us from its onset to the measurement
set kept [expr {exp(-0.24 / 8.0)}]

foreach {name rise fall} {larger_at_fall -0.4 0.9 larger_at_rise -1.2 0.3 none 0 0} {
    lassign [kick_post [kick_runs $name -rise_kick $rise -fall_kick $fall]] code figures output
    set wanted [list kick_rise_mv [expr {$rise * $kept}] kick_fall_mv [expr {$fall * $kept}] \
        kick_mv [expr {max(abs($rise), abs($fall)) * $kept}] kick_fall_delay_ns 90.0 kick_rise_delay_ns 95.0 o1_swing_v 1.37]
    set ok [expr {!$code}]
    foreach {figure value} $wanted {
        if {![dict exists $figures $figure] || abs([dict get $figures $figure] - $value) > 0.005} { set ok 0 }
    }
    report kick_step_known_answer_$name $ok $output
}

# a step that overshoots to 35 mV stays inside the 40 mV over which the runs are subtracted
lassign [kick_post [kick_runs inside_linear_range -spike_mv 15]] code figures output
set ok [expr {!$code && [dict exists $figures kick_rise_mv] && [dict exists $figures kick_fall_mv]}]
if {$ok} {
    set ok [expr {abs([dict get $figures kick_rise_mv] + 0.8 * $kept) < 0.005 && abs([dict get $figures kick_fall_mv] - 0.5 * $kept) < 0.005}]
}
report kick_step_inside_linear_range $ok $output

foreach {name options pattern} {
    chatter {-chatter 1} "*3 edges*"
    held_dout_moves {-held_edge 1} "*held run's dout crossed*"
    held_o1_moves {-held_o1 0.3} "*held run's o1 moved*"
    short_runs {-end_us 4.4} "*window ends*"
    step_beyond_linear_range {-spike_mv 30} "*beyond the 40 mV*"
} {
    lassign [kick_post [kick_runs $name {*}$options]] code figures output
    report kick_step_${name}_fails [expr {$code != 0 && ![dict exists $figures kick_mv] && [string match $pattern $output]}] $output
}

set paths [kick_runs garbled]
set channel [open [lindex $paths 1] a]
puts $channel "4.8002000000e-06 0.0 0.9x7 0.97 0.36"
close $channel
lassign [kick_post $paths] code figures output
report kick_step_garbled_fails [expr {$code != 0 && ![dict exists $figures kick_mv] && [string match "*no number*" $output]}] $output
lassign [kick_post [list [lindex $paths 0] [file join $kick_work no_such.dat]]] code figures output
report kick_step_missing_run_fails [expr {$code != 0 && ![dict exists $figures kick_mv] && [string match "*cannot read*" $output]}] $output
