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

# usable frames: the bounds of the 300 mV frames' rows, the low-power frame taking the fast one's
# pulse-width bound, which has no row of its own
lassign [record_eval {
    puts "fast=[record::criterion signoff/haste_slicer.toml fast]"
    puts "lp=[record::criterion signoff/haste_slicer.toml lp]"
    set criterion [record::criterion signoff/haste_slicer.toml fast]
    puts "clean=[record::unusable {errors 0 chips 32 pwe_pct 15.0 short_pulses 1 cdr_errors 0 cdr_chips 33} $criterion]"
    puts "bad=[record::unusable {errors 0 chips 31 pwe_pct 15.1 short_pulses 2 cdr_errors 1} $criterion]"
}] code output
report record_criterion_from_rows [expr {!$code
    && [string match "*fast=\{errors {} 0 fast_9pct_errors\} \{chips 32 32 fast_9pct_chips\} \{pwe_pct {} 15 fast_9pct_pulse_width_error\} \{short_pulses {} 1 fast_9pct_short_pulses\} \{cdr_errors {} 0 cdr_fast_errors\} \{cdr_chips 32 {} cdr_fast_chips\}*" $output]
    && [string match "*lp=\{errors {} 0 lp_9pct_errors\} \{chips 16 16 lp_9pct_chips\} \{pwe_pct {} 15 fast_9pct_pulse_width_error\} \{short_pulses {} 1 lp_9pct_short_pulses\} \{cdr_errors {} 0 cdr_lp_errors\} \{cdr_chips 16 {} cdr_lp_chips\}*" $output]
    && [string match "*clean=\n*" $output]
    && [string match "*bad=\{chips 31\} \{pwe_pct 15.1\} \{short_pulses 2\} \{cdr_errors 1\} \{no cdr_chips\}*" $output]}] $output

# the corner of least overdrive from a sweep's data, the smaller value first and last, an
# unusable frame ahead of every overdrive, and a garbled file
set corner_script [string map [list CASES $record_cases] {
    set criterion [record::criterion signoff/haste_slicer.toml fast]
    set usable {errors 0 chips 32 pwe_pct 2 short_pulses 0 cdr_errors 0 cdr_chips 32}
    puts "later=[record::least_overdrive_corner [record::sweep_data CASES/sweep_fast.dat] 100 $criterion]"
    puts "first=[record::least_overdrive_corner [dict create a [dict create 100 [dict replace $usable least_overdrive_mv 1.5]] b [dict create 100 [dict replace $usable least_overdrive_mv 2.5]]] 100 $criterion]"
    puts "unusable=[record::least_overdrive_corner [record::sweep_data CASES/sweep_lp.dat] 100 [record::criterion signoff/haste_slicer.toml lp]]"
    puts "absent=[record::least_overdrive_corner [record::sweep_data CASES/sweep_fast.dat] 700 $criterion]"
    puts "nan=[dict exists [record::sweep_data CASES/sweep_fast.dat] hot_rc_high 150 errors]"
    puts "garbled=[record::sweep_data CASES/sweep_garbled.dat]"
    puts "failures=[llength $record::failures]"
}]
lassign [record_eval $corner_script] code output
report record_least_overdrive_corner [expr {!$code && [string match "*later=slow_cold*" $output]
    && [string match "*first=a*" $output] && [string match "*unusable=fast_hot*" $output]
    && [string match "*absent=\n*" $output] && [string match "*nan=0*" $output]}] $output
report record_sweep_data_garbled_fails [expr {!$code && [string match "*sweep_garbled.dat:2: '3.3x' is no number*" $output]
    && [string match "*garbled=\n*" $output] && [string match "*failures=1*" $output]}] $output

# the sweep in both ranges
lassign [record_run sweep amplitude_sweep {-amplitudes "300 1000" -corners "typical slow_cold" -out out -doc doc.rst -data fast.dat -data_lp lp.dat}] code doc output
report record_sweep_unusable_frames_fail [expr {$code == 1
    && [string match "*- 1000 mV (frame_fast_9_cdr_1000mv) at slow_cold: errors 32, pwe_pct 100.0, cdr_errors 32\n- 1000 mV (frame_lp_9_cdr_1000mv) at slow_cold: short_pulses 2\n*" $doc]
    && [string match "*Fast range. Only 300 mV gave a usable frame at every corner.*The upper edge lies between 300 and 1000 mV.*" $doc]
    && [string match "*Low-power range. Only 300 mV*" $doc]}] $output
set written [string map [list WORK [file join $record_work sweep]] {
    set data [record::sweep_data WORK/fast.dat]
    puts "figures=[dict get $data slow_cold 1000]"
    puts "lp=[dict get [record::sweep_data WORK/lp.dat] typical 300 cdr_chips]"
}]
lassign [record_eval $written] code output
report record_sweep_data_written [expr {!$code
    && [string match "*figures=errors 32 chips 32 least_overdrive_mv 25.1 least_overdrive_chip 1 pwe_pct 100.0 short_pulses 0 cdr_errors 32 cdr_chips 32*" $output]
    && [string match "*lp=16*" $output]}] $output

# least and greatest usable amplitude
set sweeps "-sweep [file join $record_cases sweep_fast.dat] -sweep_lp [file join $record_cases sweep_lp.dat]"
lassign [record_run least usable_amplitude "-end least -amplitudes '100 150' -seeds 2 $sweeps -out out -doc doc.rst"] code doc output
set in [open [file join $record_work least calls.log]]
set calls [read $in]
close $in
report record_least_steps_up [expr {$code == 0
    && [string match "*is therefore 150 mV.*" $doc]
    && [string match "*fast*slow_cold*least overdrive at 100 mV*(2.7 mV)*lp*fast_hot*was not usable there*" $doc]
    && [string match "*   * - 100\n     - 2\n     - 0\n     - 32\n     - 21.25*     - **pwe_pct 21.25***" $doc]
    && [regexp {frame_fast_9_cdr_100mv --corner slow_cold --samples 2.*\n.*frame_lp_9_cdr_100mv --corner fast_hot.*\n.*frame_fast_9_cdr_150mv --corner slow_cold.*\n.*frame_lp_9_cdr_150mv --corner fast_hot --samples 2[^\n]*\n?$} $calls]}] $output
lassign [record_run greatest usable_amplitude {-end greatest -amplitudes "700 1000" -seeds 2 -corner slow_cold -reason "the 1.62 V supply" -out out -doc doc.rst}] code doc output
report record_greatest_steps_down [expr {$code == 0
    && [string match "*Greatest amplitude under mismatch*is therefore 700 mV.*" $doc]
    && [string match "***errors 32, pwe_pct 100.0, cdr_errors 32***" $doc]
    && [string match "***cdr_errors 1, cdr_chips 15***" $doc]
    && [string match "*slow_cold*the 1.62 V supply*" $doc]}] $output
lassign [record_run broken usable_amplitude {-end least -amplitudes 300 -ranges lp -seeds 2 -corner typical -reason "a trial" -out out -doc doc.rst}] code doc output
report record_broken_run_fails [expr {$code == 1
    && [string match "*unparsed line from signoff sim: Segmentation fault*" $doc]
    && [string match "*no out/frame_lp_9/typical/spec/frame_lp_9/typical_sample_1/post.log*" $doc]
    && [string match "*No amplitude tried was usable*" $doc]}] $output
lassign [record_run broken usable_amplitude {-end least -amplitudes 300 -seeds 1 -corner typical -reason "a trial" -out out -doc doc.rst}] code doc output
report record_one_seed_refused [expr {$code == 2 && $doc eq "" && [string match "*-seeds needs at least 2*" $output]}] $output
lassign [record_run broken usable_amplitude {-end least -amplitudes 300 -corner typical -out out -doc doc.rst}] code doc output
report record_corner_without_reason_fails [expr {$code == 2 && $doc eq ""}] $output
lassign [record_run broken usable_amplitude {-end middle -out out -doc doc.rst}] code doc output
report record_unknown_end_fails [expr {$code == 2}] $output
lassign [record_run least usable_amplitude "-end least -amplitudes '100 150' -seeds 2 $sweeps -out out -doc doc.rst"] code doc output
report record_no_nominal_without_rows [expr {$code == 0 && ![string match "*- nominal\n*" $doc]}] $output
