# rectifier_op's measurements on blocks with a known envelope and known pair nodes

proc rectifier_op {stubs} {
    set work [file join $::root build tests rectifier_op]
    file mkdir $work
    set in [open [file join $::root benches rectifier_op.sp]]
    set lines [split [read $in] \n]
    close $in
    set in [open [file join $::root tests cases rectifier_op $stubs]]
    set blocks [read $in]
    close $in
    set deck [file join $work [file rootname $stubs].sp]
    set out [open $deck w]
    puts $out [lindex $lines 0]
    puts $out ".param vdd=1.8"
    puts $out $blocks
    foreach line [lrange $lines 1 end] {
        regsub {^\.include benches/} $line ".include [file join $::root benches]/" line
        puts $out $line
    }
    close $out
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} [string trim $line] -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [list $figures $output]
}

proc near {figures name value tolerance} {
    return [expr {[dict exists $figures $name] && abs([dict get $figures $name] - $value) <= $tolerance}]
}

lassign [rectifier_op stubs.sp] figures output
report rectifier_op_steps_known [expr {[near $figures step_200_mv 30 0.5] && [near $figures step_300_mv 40 0.5]
    && [near $figures step_1000_mv 140 0.5] && [near $figures rise_300_mv 210 0.5]}] $figures
report rectifier_op_pair_vds_known [expr {[near $figures pair_vds_300_mv 630 0.5] && [near $figures pair_vds_1000_mv 20 0.5]}] $figures
report rectifier_op_headroom_known [expr {[near $figures prect_vsd_mv 500 0.5] && [near $figures tail_margin_mv 160 1]}] $figures
report rectifier_op_decay_from_300mv_low [expr {[near $figures decay_v_per_us 1.0 0.02]}] $figures
lassign [rectifier_op stubs_no_drain.sp] figures output
report rectifier_op_missing_drain_fails [expr {![dict exists $figures pair_vds_1000_mv] && ![dict exists $figures pair_vds_300_mv]}] $figures
