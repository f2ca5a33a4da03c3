# noise integration and shares on known densities

set noise_post [file join $root benches noise_post.tcl]
set noise_cases [file join $root build tests noise]
file delete -force $noise_cases
file mkdir $noise_cases

# 50 points a decade from 1 kHz to 1 MHz, as ngspice's dec grid
set noise_grid {}
for {set k 0} {$k <= 150} {incr k} { lappend noise_grid [expr {1e3 * 10 ** ($k / 50.0)}] }

# writes a density file as ngspice's wrdata does: the scale twice, inoise, the sources, onoise.
# input is a command prefix giving the input density at f, gain one giving the gain at f, and
# parts a list of {column share} whose output powers add up to the total; each part's parent
# column, where named, carries the part's own density
proc noise_write {file input gain parts {parents {}}} {
    set names {frequency frequency inoise_spectrum}
    foreach part $parts { lappend names [lindex $part 0] }
    foreach parent $parents { lappend names [lindex $parent 0] }
    lappend names onoise_spectrum
    set out [open [file join $::noise_cases $file] w]
    puts $out " [join $names { }]"
    foreach f $::noise_grid {
        set output [expr {[{*}$input $f] * [{*}$gain $f]}]
        set row [list $f $f [{*}$input $f]]
        foreach part $parts { lappend row [expr {$output * sqrt([lindex $part 1])}] }
        foreach parent $parents { lappend row [expr {$output * sqrt([lindex $parent 1])}] }
        lappend row $output
        puts $out " [join [lmap value $row { format %.10e $value }] { }]"
    }
    close $out
}

proc flat {density f} { return $density }
proc flicker {corner_density f} { return [expr {$corner_density * sqrt(1e3 / $f)}] }
proc pole {dc corner f} { return [expr {$dc / sqrt(1 + ($f / $corner) ** 2)}] }

# runs the post script, returns {exit_code figures_dict output}
proc noise_measure {file args} {
    set command [list [info nameofexecutable] $::noise_post -file [file join $::noise_cases $file] {*}$args]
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

# expects a clean exit and each figure within a relative tolerance (absolute for shares)
proc noise_expect {name file options wanted} {
    lassign [noise_measure $file {*}$options] exit_code figures output
    if {$exit_code != 0} { report $name 0 "exit $exit_code: $output"; return }
    foreach {figure value tolerance} $wanted {
        if {![dict exists $figures $figure]} { report $name 0 "no $figure in: $output"; return }
        set got [dict get $figures $figure]
        if {abs($got - $value) > $tolerance} { report $name 0 "$figure = $got, expected $value"; return }
    }
    report $name 1 ""
}

proc noise_expect_failure {name file args} {
    lassign [noise_measure $file {*}$args] exit_code figures output
    report $name [expr {$exit_code != 0 && ![dict exists $figures noise_uv_rms]}] "exit $exit_code: $output"
}

set slicer_part onoise.m.xslc.x0.msky130_fd_pr__nfet_01v8.id
set slicer_device onoise.m.xslc.x0.msky130_fd_pr__nfet_01v8
set threshold_part onoise_r.xthr.x1.x0.rbody_thermal
set threshold_flicker onoise_r.xthr.x1.x0.rbody_1overf

# flat 10 nV/rtHz over 1 kHz to 1 MHz: 10 nV times the root of 999 kHz, 9.995 uV
noise_write flat.dat {flat 10e-9} {flat 1000} [list [list $slicer_part 0.75] [list $threshold_part 0.25] [list $threshold_flicker 0]] \
    [list [list $slicer_device 0.75]]
noise_expect flat_density flat.dat {} {noise_uv_rms 9.995 0.09995 slicer_share_pct 75 0.01 threshold_share_pct 25 0.01
    flicker_share_pct 0 0.01 rectifier_share_pct 0 0.01 band_low_hz 1000 0.1 band_high_khz 1000 0.01}
noise_write doubled.dat {flat 20e-9} {flat 1000} [list [list $slicer_part 0.75] [list $threshold_part 0.25]]
noise_expect doubled_density doubled.dat {} {noise_uv_rms 19.99 0.1999 slicer_share_pct 75 0.01}

# shares follow their sources in both orders
noise_write swapped.dat {flat 10e-9} {flat 1000} [list [list $slicer_part 0.25] [list $threshold_part 0.75]]
noise_expect shares_swapped swapped.dat {} {slicer_share_pct 25 0.01 threshold_share_pct 75 0.01}
noise_write blocks.dat {flat 10e-9} {flat 1000} [list [list onoise.m.xrect.xn_fol.msky130_fd_pr__nfet_01v8.id 0.1] \
    [list onoise.m.xbias.xn_pr1.msky130_fd_pr__nfet_01v8.id 0.2] [list onoise.m.xshp.xn_1.msky130_fd_pr__nfet_01v8.id 0.3] \
    [list onoise_rrf_thermal 0.4]]
noise_expect blocks_named blocks.dat {} {rectifier_share_pct 10 0.01 bias_share_pct 20 0.01 other_share_pct 70 0.01}

# band edges moved: 10 nV times the root of 249 kHz and of 900 kHz
noise_expect top_edge_moved flat.dat {-to_hz 250e3} {noise_uv_rms 4.99 0.0499 band_high_khz 250 0.01}
noise_expect low_edge_moved flat.dat {-from_hz 100e3} {noise_uv_rms 9.487 0.09487 band_low_hz 100000 0.1}

# 1/f at 100 nV/rtHz at 1 kHz: 100 nV times 1 kHz and ln(1000) under the root, 8.311 uV
noise_write flicker.dat {flicker 100e-9} {flat 1000} [list [list onoise.m.xslc.x2.msky130_fd_pr__nfet_01v8.1overf 1.0]]
noise_expect flicker_density flicker.dat {} {noise_uv_rms 8.311 0.08311 flicker_share_pct 100 0.01 density_top_nv_rthz 3.162 0.01}

# a gain that rolls off leaves the input-referred figures alone
noise_write rolling.dat {flat 10e-9} {pole 1e4 1e5} [list [list $slicer_part 0.75] [list $threshold_part 0.25]]
noise_expect gain_roll_off rolling.dat {} {noise_uv_rms 9.995 0.09995 slicer_share_pct 75 0.01}

# inputs that must fail
noise_expect_failure missing_density_file no_such_file.dat
close [open [file join $noise_cases empty.dat] w]
noise_expect_failure empty_density_file empty.dat
proc noise_lines {file} {
    set in [open [file join $::noise_cases $file]]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    return $lines
}
proc noise_variant {file lines} {
    set out [open [file join $::noise_cases $file] w]
    puts $out [join $lines \n]
    close $out
}
set text [noise_lines flat.dat]
noise_variant garbled.dat [lreplace $text 5 5 [string map {e-0 x-0} [lindex $text 5]]]
noise_expect_failure garbled_density garbled.dat
noise_variant nan.dat [lreplace $text 5 5 [regsub {\S+\s*$} [lindex $text 5] nan]]
noise_expect_failure nan_density nan.dat
noise_variant short_row.dat [lreplace $text 5 5 [regsub {\s+\S+\s*$} [lindex $text 5] ""]]
noise_expect_failure short_row short_row.dat
noise_variant no_inoise.dat [lreplace $text 0 0 [string map {inoise_spectrum inoise_total} [lindex $text 0]]]
noise_expect_failure no_inoise_column no_inoise.dat
noise_variant descending.dat [linsert [lreplace $text 5 5] 9 [lindex $text 5]]
noise_expect_failure frequency_not_increasing descending.dat
noise_write missing_source.dat {flat 10e-9} {flat 1000} [list [list $slicer_part 0.75] [list $threshold_part 0.25]]
noise_variant missing_source.dat [lmap line [noise_lines missing_source.dat] { lreplace [regexp -all -inline {\S+} $line] 4 4 }]
noise_expect_failure sources_short_of_total missing_source.dat
noise_expect_failure band_beyond_file flat.dat -to_hz 2e6
noise_expect_failure band_reversed flat.dat -from_hz 5e5 -to_hz 2e5
