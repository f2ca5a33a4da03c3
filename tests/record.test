# the recorded-run scripts of runs/, on a stand-in for signoff sim that replays a case file

set record_cases [file join $root tests cases record]
set record_work [file join $root build tests record]
file delete -force $record_work
file mkdir [file join $record_work bin]
set fake [open [file join $record_work bin signoff] w]
puts $fake "#!/bin/sh\nexec [info nameofexecutable] [file join $record_cases fake_signoff.tcl] \"\$@\""
close $fake
file attributes [file join $record_work bin signoff] -permissions 0755

# a committed copy of the configurations and runs/, so that the scripts can name the commit
proc record_run {case script arguments} {
    set work [file join $::record_work $case]
    file delete -force $work
    file mkdir [file join $work runs]
    file copy [file join $::root signoff] $work
    foreach path [glob [file join $::root runs *.tcl] [file join $::root runs *.toml]] { file copy $path [file join $work runs] }
    file copy [file join $::record_cases $case.tcl] [file join $work case.tcl]
    exec git -C $work init -q
    exec git -C $work add -A
    exec git -C $work -c user.name=test -c user.email=test@localhost commit -qm case
    set saved $::env(PATH)
    set ::env(PATH) [file join $::record_work bin]:$saved
    set ::env(FAKE_SIGNOFF_CASE) [file join $work case.tcl]
    set code [catch {exec -ignorestderr sh -c "cd '$work' && '[info nameofexecutable]' runs/$script.tcl $arguments 2>&1"} output options]
    set ::env(PATH) $saved
    set exit_code 0
    if {$code} {
        set status [dict get $options -errorcode]
        set exit_code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set doc ""
    if {[file exists [file join $work doc.rst]]} {
        set in [open [file join $work doc.rst]]
        set doc [read $in]
        close $in
    }
    return [list $exit_code $doc $output]
}

# the procedures alone, in a child so that an exit can be seen
proc record_eval {script} {
    set code [catch {exec [info nameofexecutable] << "source [file join $::root runs record.tcl]\n$script" 2>@1} output]
    return [list $code $output]
}

lassign [record_eval {puts [record::options test {-seeds 10 -amplitudes {100}} {-amplitudes {700 100 300 100}}]}] code output
report record_options_sorts_amplitudes [expr {!$code && [string match "*-amplitudes {100 300 700}*" $output]}] $output
lassign [record_eval {puts [record::options test {-seeds 10} {-corner typical}]}] code output
report record_options_unknown_key_fails [expr {$code && [string match "*unknown option -corner*" $output]}] $output
lassign [record_eval {puts [record::options test {-seeds 10} {-seeds}]}] code output
report record_options_lone_key_fails [expr {$code && [string match "*no value*" $output]}] $output
lassign [record_eval {puts [record::options test {-seeds 10} {-seeds 0} {-seeds 1}]}] code output
report record_options_too_few_seeds_fails [expr {$code && [string match "*-seeds needs at least 1*" $output]}] $output
lassign [record_eval {puts [record::options test {-amplitudes 100} {-amplitudes {100 0.3}}]}] code output
report record_options_garbled_amplitude_fails [expr {$code && [string match "*whole millivolts*" $output]}] $output

# row table: a met row, a missed one and one without a figure, and the table's cells
set rows_script {
    set met [dict create rows [dict create a [dict create status "met on the schematic" verdict met value 0 unit chips text "0 chips (at most 0)"]]]
    set missed [dict create rows [dict create a [dict create status "missed on the schematic" verdict missed value 8.4 unit mV text "8.4 mV (at least 9)"]]]
    set rows [list [dict create name a figure frame.errors] [dict create name b figure frame.chips] [dict create name c figure other.x]]
    set judged [record::row_table {Row Bench Corner Bound Worst Status} [list frame slow_cold $missed frame typical $met] $rows]
    puts "missed=[dict get $judged missed]"
    puts "absent=[dict get $judged absent]"
    puts "lines=[llength [dict get $judged table]]"
    puts "first=[lindex [dict get $judged table] 1]"
    puts "narrow=[lindex [dict get [record::row_table {Row Corner Bound Figure Status} [list frame typical $met] $rows] table] 1]"
}
lassign [record_eval $rows_script] code output
report record_row_table_known_answer [expr {!$code
    && [string match "*missed=\{a at slow_cold (8.4 mV, missed on the schematic)\}*" $output]
    && [string match "*absent=\{b at slow_cold (no figure)\} \{b at typical (no figure)\}*" $output]
    && [string match "*lines=5*" $output]
    && [string match "*first=a frame slow_cold {at least 9} {8.4 mV} {**missed on the schematic**}*" $output]
    && [string match "*narrow=a typical {at most 0} {0 chips} {met on the schematic}*" $output]}] $output

# runs table: cells, cpu in all and the views, each once
set runs_script {
    set one [dict create netlists {{slicer extracted} {bias schematic}} command "signoff sim x" cpu 90.4]
    set two [dict create netlists {{slicer extracted}} command "signoff sim y" cpu 61]
    set summary [record::run_table {Bench Corner} [list {frame typical} $one {frame slow_cold} $two]]
    puts "cpu=[dict get $summary cpu]"
    puts "views=[dict get $summary views]"
    puts "line=[lindex [dict get $summary table] 2]"
}
lassign [record_eval $runs_script] code output
report record_run_table_known_answer [expr {!$code && [string match "*cpu=151.4*" $output]
    && [string match "*views=\{slicer extracted\} \{bias schematic\}*" $output]
    && [string match "*line=frame slow_cold {slicer extracted} {``signoff sim y``} {1 min 01 s}*" $output]}] $output

# whole scripts on replayed runs
lassign [record_run toggle range_toggle {-corners slow_cold -benches frame_toggle_to_lp -out out -doc doc.rst}] code doc output
report record_range_toggle_met [expr {$code == 0 && [string match "*toggle_to_lp_least_overdrive*12.9 mV*met on the schematic*" $doc]
    && [string match "*Every row was met.*" $doc]}] $output
lassign [record_run mismatch mismatch_frames {-seeds 2 -offset_samples 2 -runs frame_fast_9:slow_cold -out out -doc doc.rst}] code doc output
report record_mismatch_missed_row_fails [expr {$code == 1
    && [string match "*- fast_9pct_least_overdrive_mismatch at slow_cold (8.4 mV, missed on the schematic)*" $doc]
    && [string match "*slow_cold*1.62*4.86*8.4*frame_fast_9, seed 2*3.54*" $doc]}] $output
