# figures of the clock recovery's flow, read from excerpts of its reports. the excerpts in
# tests/cases/cdr_flow/good were written by hand for these tests, and each failing case
# is a copy of them with one report removed or spoiled

set flow_cases [file join $root tests cases cdr_flow]
set flow_work [file join $root build tests cdr_flow]

proc flow_figures {folder} {
    set command [list [info nameofexecutable] [file join $::root flow cdr_flow.tcl] -read $folder]
    set code [catch {exec {*}$command 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $code $figures $output]
}

# a copy of the good case with one file changed; an empty text removes it
proc flow_case {name file text} {
    set folder [file join $::flow_work $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::flow_cases good] $folder
    set path [file join $folder $file]
    file delete $path
    if {$text ne ""} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc good_text {file} {
    set channel [open [file join $::flow_cases good $file]]
    set text [read $channel]
    close $channel
    return $text
}

# known answer: the router's last count plus the drc count, setup worse than hold at slow,
# hold worse than setup at fast
lassign [flow_figures [file join $flow_cases good]] code figures output
# the gate-level failures add over both frames (0 and 2), and each range's power is its own
set wanted {route_violations 3 slack_slow_ns 0.8125 slack_fast_ns -0.0420 area_um2 2950.0 power_uw 4.321
    power_fast_uw 31.637 power_lp_uw 29.849 gate_failures 2 annotated_pct 100.0}
report cdr_flow_known_answer [expr {!$code && $figures eq [list {*}$wanted]}] $output

lassign [flow_figures [flow_case missing timing_fast.rpt ""]] code figures output
report cdr_flow_missing_report_fails [expr {$code != 0 && ![dict size $figures]}] $output

set spoiled [string map {"worst slack min 1.2500" "worst slack min 1.25O0"} [good_text timing_slow.rpt]]
lassign [flow_figures [flow_case garbled_slack timing_slow.rpt $spoiled]] code figures output
report cdr_flow_garbled_slack_fails [expr {$code != 0 && ![dict size $figures]}] $output

set spoiled [string map {"violations = 2." "violations = 2a."} [good_text 5_2_route.log]]
lassign [flow_figures [flow_case garbled_violations 5_2_route.log $spoiled]] code figures output
report cdr_flow_garbled_violations_fail [expr {$code != 0 && ![dict size $figures]}] $output

lassign [flow_figures [flow_case no_hold timing_fast.rpt "worst slack max 9.8022\n"]] code figures output
report cdr_flow_missing_hold_fails [expr {$code != 0 && ![dict size $figures]}] $output

lassign [flow_figures [flow_case empty_drc 6_drc_count.rpt "\n"]] code figures output
report cdr_flow_empty_drc_count_fails [expr {$code != 0 && ![dict size $figures]}] $output

# activity from the VCD on only part of the design
set spoiled [string map {"unannotated     0" "unannotated   129"} [good_text power_lp.rpt]]
lassign [flow_figures [flow_case partial_activity power_lp.rpt $spoiled]] code figures output
report cdr_flow_partial_activity_fails [expr {$code != 0 && ![dict size $figures] && [string match "*95.2%*" $output]}] $output

lassign [flow_figures [flow_case missing_power power_lp.rpt ""]] code figures output
report cdr_flow_missing_power_report_fails [expr {$code != 0 && ![dict size $figures]}] $output

set spoiled [string map {"3.5796e-09 3.1637e-05" "3.5796e-09 3.1637e-O5"} [good_text power_fast.rpt]]
lassign [flow_figures [flow_case garbled_power power_fast.rpt $spoiled]] code figures output
report cdr_flow_garbled_power_fails [expr {$code != 0 && ![dict size $figures]}] $output

set spoiled [string map {"activity annotation" "annotation"} [good_text power_fast.rpt]]
lassign [flow_figures [flow_case no_annotation power_fast.rpt $spoiled]] code figures output
report cdr_flow_missing_annotation_fails [expr {$code != 0 && ![dict size $figures]}] $output

lassign [flow_figures [flow_case no_case_line gate_fast.log "VCD info: dumpfile opened\n"]] code figures output
report cdr_flow_gate_without_case_fails [expr {$code != 0 && ![dict size $figures]}] $output

set doubled "[good_text gate_lp.log][good_text gate_lp.log]"
lassign [flow_figures [flow_case two_case_lines gate_lp.log $doubled]] code figures output
report cdr_flow_gate_two_cases_fails [expr {$code != 0 && ![dict size $figures]}] $output
