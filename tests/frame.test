# frame measurement on known-answer waveforms, and the frame definition

# runs the measurement, returns {exit_code figures_dict output}
proc measure {file chip_us counted args} {
    set command [list [info nameofexecutable] $::post -chip_us $chip_us -counted $counted -vdd 1.8 \
        -file [file join $::cases $file] {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    set exit_code 0
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} { set exit_code [lindex $status 2] } else { set exit_code -1 }
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $exit_code $figures $output]
}

# expects a clean exit and each named figure within a tolerance
proc expect {name file chip_us counted wanted args} {
    lassign [measure $file $chip_us $counted {*}$args] exit_code figures output
    if {$exit_code != 0} { report $name 0 "exit $exit_code: $output"; return }
    foreach {figure value tolerance} $wanted {
        if {![dict exists $figures $figure]} { report $name 0 "no $figure in: $output"; return }
        set got [dict get $figures $figure]
        if {abs($got - $value) > $tolerance} { report $name 0 "$figure = $got, expected $value"; return }
    }
    report $name 1 ""
}

proc expect_failure {name file chip_us counted args} {
    lassign [measure $file $chip_us $counted {*}$args] exit_code figures output
    report $name [expr {$exit_code != 0 && ![dict exists $figures errors]}] "exit $exit_code: $output"
}

# known answers
expect clean_fast clean_fast.dat 2.0 32 {errors 0 0 chips 32 0 pwe_pct 0 0.5 power_uw 18.0 0.01 latency_ns 155 1}
expect clean_lp clean_lp.dat 5.0 16 {errors 0 0 chips 16 0 pwe_pct 0 0.5 power_uw 7.2 0.01}
expect one_flipped_chip flipped_chip.dat 2.0 32 {errors 1 0 chips 32 0}
expect short_pulse_is_ten_percent short_pulse.dat 2.0 32 {errors 0 0 pwe_pct 10.0 0.2}
expect worst_pulse_small_first unequal_small_first.dat 2.0 32 {pwe_pct 11.0 0.2}
expect worst_pulse_large_first unequal_large_first.dat 2.0 32 {pwe_pct 11.0 0.2}
expect swapped_polarity_fails_every_chip swapped.dat 2.0 32 {errors 32 0}

# pulses shorter than a quarter chip over the whole frame
expect short_pulses_clean clean_fast.dat 2.0 32 {short_pulses 0 0}
expect short_pulses_clean_lp clean_lp.dat 5.0 16 {short_pulses 0 0}
expect short_pulses_burst burst.dat 2.0 32 {short_pulses 5 0 errors 0 0}
expect short_pulses_one_fifth_of_chip one_short_pulse.dat 2.0 32 {short_pulses 1 0}
expect short_pulses_two_fifths_not_short one_long_glitch.dat 2.0 32 {short_pulses 0 0}

# recovered chips of the clock recovery, placed by their time
expect cdr_clean cdr_clean.dat 2.0 32 {cdr_errors 0 0 cdr_chips 32 0 errors 0 0} -cdr_clock_ns 250.75
expect cdr_one_flipped_chip cdr_flipped.dat 2.0 32 {cdr_errors 1 0 cdr_chips 32 0} -cdr_clock_ns 250.75
expect cdr_dropped_strobe cdr_dropped.dat 2.0 32 {cdr_errors 1 0 cdr_chips 31 0} -cdr_clock_ns 250.75
lassign [measure cdr_one_late.dat 2.0 32 -cdr_clock_ns 250.75] exit_code figures output
report cdr_stream_one_chip_late_is_errors [expr {$exit_code == 0 && [dict get $figures cdr_errors] >= 10}] $output
expect_failure cdr_columns_missing clean_fast.dat 2.0 32 -cdr_clock_ns 250.75

# least overdrive: env minus thr on the chip's side, 20 ns mean, middle half of each counted chip
expect overdrive_known clean_fast.dat 2.0 32 {least_overdrive_mv 12.0 0.05 least_overdrive_chip 1 0}
expect overdrive_lp_known clean_lp.dat 5.0 16 {least_overdrive_mv 12.0 0.05}
expect overdrive_doubled overdrive_doubled.dat 2.0 32 {least_overdrive_mv 24.0 0.05}
expect overdrive_sign_flipped overdrive_swapped.dat 2.0 32 {least_overdrive_mv -12.0 0.05}
expect overdrive_worst_small_first overdrive_small_first.dat 2.0 32 {least_overdrive_mv 5.0 0.05 least_overdrive_chip 6 0}
expect overdrive_worst_large_first overdrive_large_first.dat 2.0 32 {least_overdrive_mv 5.0 0.05 least_overdrive_chip 14 0}
expect overdrive_20ns_mean overdrive_dip.dat 2.0 32 {least_overdrive_mv 4.5 0.1 least_overdrive_chip 10 0}

# wrong chip period reads the fast frame as errors, not as a pass
lassign [measure clean_fast.dat 5.0 16] exit_code figures output
report lp_period_on_fast_frame [expr {$exit_code != 0 || [dict get $figures errors] > 0}] $output

# inputs that must fail
expect_failure missing_file no_such_file.dat 2.0 32
expect_failure empty_file empty.dat 2.0 32
expect_failure garbled_number garbled.dat 2.0 32
expect_failure no_charge_column no_charge.dat 2.0 32
expect_failure no_env_column no_env.dat 2.0 32
expect_failure no_thr_column no_thr.dat 2.0 32

# frame definition
source [file join $root benches frame.tcl]
set chips [frame::chips 32]
report preamble_is_1010 [expr {[lrange $chips 0 19] eq [lrepeat 10 1 0]}] [lrange $chips 0 19]
report first_counted_chip_ends_a_low_run [expr {[lrange $chips 19 21] eq {0 0 1}}] [lrange $chips 19 21]
set sequence [frame::prbs7 254]
report prbs7_period_127 [expr {[lrange $sequence 0 126] eq [lrange $sequence 127 253]
    && [tcl::mathop::+ {*}[lrange $sequence 0 126]] == 64}] [lrange $sequence 0 15]
report manchester_one_is_10 [expr {[frame::manchester {1 0}] eq {1 0 0 1}}] [frame::manchester {1 0}]

