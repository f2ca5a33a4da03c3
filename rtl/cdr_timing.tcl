#!/usr/bin/env tclsh
# decision delay of the clock recovery in samples from a chip's start, read from its RTL so that
# the frame measurement and the self-checking bench follow every change of it

namespace eval cdr_timing {}

proc cdr_timing::read {path} {
    if {![file readable $path]} { error "cdr_timing: cannot read $path" }
    set in [open $path r]
    set text [::read $in]
    close $in

    if {![regexp {logic\s*\[(\d+):0\]\s*din_sync\s*;} $text -> top]} {
        error "cdr_timing: no synchroniser din_sync in $path"
    }
    set sync [expr {$top + 1}]
    if {![regexp {assign\s+vote_input\s*=\s*range_lp\s*\?\s*recent\[(\d+)\]\s*:\s*recent\[(\d+)\]\s*;} $text -> lp_tap fast_tap]} {
        error "cdr_timing: no vote input taken from recent in $path"
    }
    if {![regexp {assign\s+decide_now\s*=\s*sample_now\s*&&\s*position\s*==\s*\(\s*range_lp\s*\?\s*\d*'d(\d+)\s*:\s*\d*'d(\d+)\s*\)\s*;} $text -> lp_last fast_last]} {
        error "cdr_timing: no last vote position in $path"
    }
    scan "$lp_tap $fast_tap $lp_last $fast_last" %d%d%d%d lp_tap fast_tap lp_last fast_last

    # recent[k] lags the synchroniser's output by k + 1 samples
    return [dict create \
        fast [expr {$sync + $fast_tap + 1 + $fast_last}] \
        lp [expr {$sync + $lp_tap + 1 + $lp_last}]]
}

proc cdr_timing::write_include {rtl path} {
    set delay [cdr_timing::read $rtl]
    set out [open $path w]
    puts $out "// written by rtl/cdr_timing.tcl from [file tail $rtl]"
    puts $out "`define HASTE_CDR_FAST_DECISION [dict get $delay fast]"
    puts $out "`define HASTE_CDR_LP_DECISION [dict get $delay lp]"
    close $out
    return $delay
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    array set opt {-rtl "" -svh ""}
    foreach {key value} $argv {
        if {![info exists opt($key)]} { puts stderr "cdr_timing: unknown option $key"; exit 1 }
        set opt($key) $value
    }
    if {$opt(-rtl) eq ""} { set opt(-rtl) [file join [file dirname [info script]] haste_cdr.sv] }
    if {[catch {
        if {$opt(-svh) eq ""} { set delay [cdr_timing::read $opt(-rtl)] } else { set delay [cdr_timing::write_include $opt(-rtl) $opt(-svh)] }
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {range samples} $delay { puts "${range}_decision_samples = $samples" }
}
