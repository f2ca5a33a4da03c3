#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "noise_post: $message"
    exit 1
}

proc options {arguments} {
    array set opt {-file "" -from_hz "" -to_hz "" -blocks {xrect rectifier xthr threshold xslc slicer xbias bias}}
    foreach {key value} $arguments {
        if {![info exists opt($key)]} { fail "unknown option $key" }
        set opt($key) $value
    }
    if {$opt(-file) eq "" && [info exists ::env(SIGNOFF_DIR)]} {
        set opt(-file) [file join $::env(SIGNOFF_DIR) slicer_noise.dat]
    }
    if {$opt(-file) eq ""} { fail "no density file named" }
    foreach key {-from_hz -to_hz} {
        if {$opt($key) ne "" && (![string is double -strict $opt($key)] || $opt($key) <= 0)} {
            fail "$key needs a positive number, got '$opt($key)'"
        }
    }
    if {[llength $opt(-blocks)] % 2} { fail "-blocks needs instance and name pairs" }
    return [array get opt]
}

# plain decimal numbers only, because Tcl also takes nan and inf as doubles
proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# an ngspice wrdata file of the noise1 plot with vector names: the frequency, inoise_spectrum,
# onoise_spectrum and one onoise column for every source and every part of a source
proc read_densities {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set line_number 1
    while {[set count [gets $in header]] >= 0 && [string trim $header] eq ""} { incr line_number }
    if {$count < 0} { close $in; fail "$path is empty" }
    set names [regexp -all -inline {\S+} $header]
    foreach want {frequency inoise_spectrum onoise_spectrum} {
        if {[lsearch -exact $names $want] < 0} { close $in; fail "$path has no column $want" }
    }
    # ngspice repeats the scale column; the first copy of a name is kept
    set columns {}
    set kept {}
    foreach name $names {
        lappend kept [expr {![dict exists $columns $name]}]
        dict set columns $name {}
    }
    set frequencies {}
    while {[gets $in line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} { close $in; fail "$path:$line_number: [llength $fields] fields" }
        foreach name $names field $fields keep $kept {
            if {![is_number $field]} { close $in; fail "$path:$line_number: '$field' is no number" }
            if {$field < 0} { close $in; fail "$path:$line_number: $name is negative" }
            if {$keep} { dict lappend columns $name $field }
        }
        set f [lindex $fields [lsearch -exact $names frequency]]
        if {$f <= 0 || ([llength $frequencies] && $f <= [lindex $frequencies end])} {
            close $in
            fail "$path:$line_number: frequency does not increase"
        }
        lappend frequencies $f
    }
    close $in
    if {[llength $frequencies] < 2} { fail "$path holds fewer than two frequencies" }
    return $columns
}

# sources with no parts of their own; a device's column is the sum of its parts (.id, _thermal)
proc leaf_sources {names} {
    set sources [lsearch -all -inline -regexp $names {^onoise[._]}]
    set sources [lsearch -all -inline -exact -not $sources onoise_spectrum]
    set present {}
    foreach name $sources { dict set present $name 1 }
    set parents {}
    foreach name $sources {
        foreach index [regexp -all -indices -inline {[._]} $name] {
            set prefix [string range $name 0 [expr {[lindex $index 0] - 1}]]
            if {[dict exists $present $prefix]} { dict set parents $prefix 1 }
        }
    }
    return [lmap name $sources { if {[dict exists $parents $name]} continue; set name }]
}

# instance below the top level that holds a source (onoise.m.xslc.x0... is xslc)
proc block_of {source blocks} {
    set path [split [string range $source 7 end] .]
    if {[llength $path] < 2} { return other }
    set instance [lindex $path 1]
    if {[dict exists $blocks $instance]} { return [dict get $blocks $instance] }
    return other
}

# power density at f, linear between samples
proc density_at {frequencies powers f} {
    set last [expr {[llength $frequencies] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies $i+1]
        if {$f <= $f1} {
            set p0 [lindex $powers $i]
            return [expr {$p0 + ([lindex $powers $i+1] - $p0) * ($f - $f0) / ($f1 - $f0)}]
        }
    }
    return [lindex $powers $last]
}

# trapezoid integral of a power density over [from, to]
proc integrate {frequencies powers from to} {
    set sum 0.0
    set previous_f $from
    set previous_p [density_at $frequencies $powers $from]
    foreach f $frequencies p $powers {
        if {$f <= $from} continue
        if {$f >= $to} break
        set sum [expr {$sum + ($f - $previous_f) * ($p + $previous_p) / 2.0}]
        set previous_f $f
        set previous_p $p
    }
    set p [density_at $frequencies $powers $to]
    return [expr {$sum + ($to - $previous_f) * ($p + $previous_p) / 2.0}]
}

proc measure {opt_list} {
    array set opt $opt_list
    set columns [read_densities $opt(-file)]
    set frequencies [dict get $columns frequency]
    set inputs [dict get $columns inoise_spectrum]
    set outputs [dict get $columns onoise_spectrum]

    set from [expr {$opt(-from_hz) eq "" ? [lindex $frequencies 0] : $opt(-from_hz)}]
    set to [expr {$opt(-to_hz) eq "" ? [lindex $frequencies end] : $opt(-to_hz)}]
    if {$from < [lindex $frequencies 0] || $to > [lindex $frequencies end] || $from >= $to} {
        fail "band $from to $to Hz is not inside the file's [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }

    # output to input: the gain squared at each frequency
    set inverse_gains {}
    foreach input $inputs output $outputs {
        if {$output == 0} { fail "onoise_spectrum is zero, so no gain can be taken" }
        lappend inverse_gains [expr {($input / $output) ** 2}]
    }

    # the sources' powers must add up to the total at every frequency
    set sources [leaf_sources [dict keys $columns]]
    if {![llength $sources]} { fail "no source columns" }
    set sums [lrepeat [llength $frequencies] 0.0]
    foreach source $sources {
        set sums [lmap sum $sums value [dict get $columns $source] { expr {$sum + $value ** 2} }]
    }
    foreach sum $sums output $outputs f $frequencies {
        if {abs($sum - $output ** 2) > 0.01 * $output ** 2} {
            fail "sources add up to [expr {sqrt($sum)}], not onoise_spectrum $output, at $f Hz"
        }
    }

    # input-referred power of each source over the band, summed by block
    set shares {}
    foreach name [concat [dict values $opt(-blocks)] other flicker] { dict set shares $name 0.0 }
    set all 0.0
    foreach source $sources {
        set powers [lmap value [dict get $columns $source] inverse $inverse_gains { expr {$value ** 2 * $inverse} }]
        set power [integrate $frequencies $powers $from $to]
        set all [expr {$all + $power}]
        set block [block_of $source $opt(-blocks)]
        dict set shares $block [expr {[dict get $shares $block] + $power}]
        if {[regexp {[._]1overf$} $source]} { dict set shares flicker [expr {[dict get $shares flicker] + $power}] }
    }
    if {$all <= 0} { fail "the sources carry no noise in the band" }

    set input_powers [lmap input $inputs { expr {$input ** 2} }]
    set total [integrate $frequencies $input_powers $from $to]
    set top [expr {sqrt([density_at $frequencies $input_powers $to])}]
    puts [format "noise_uv_rms = %.4f" [expr {1e6 * sqrt($total)}]]
    puts [format "band_low_hz = %.1f" $from]
    puts [format "band_high_khz = %.3f" [expr {$to / 1e3}]]
    puts [format "density_top_nv_rthz = %.3f" [expr {1e9 * $top}]]
    dict for {name power} $shares {
        puts [format "%s_share_pct = %.2f" $name [expr {100.0 * $power / $all}]]
    }
}

measure [options $argv]
