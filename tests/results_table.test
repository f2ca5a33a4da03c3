# readme table from a run's per-corner figures

proc results_table {folder} {
    set command [list [info nameofexecutable] [file join $::root tools results_table.tcl] [file join $::root tests cases results $folder]]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

lassign [results_table good] code output
report results_table_known_answer [expr {!$code
    && [string match "*| step | mV | schematic | 26.16 | 27.23 | 25.44 / 25.82 |  |*" $output]
    && [string match "*| errors | chips | layout | 0 |  |  |  |*" $output]}] $output
lassign [results_table garbled] code output
report results_table_garbled_value_fails [expr {$code != 0}] $output
lassign [results_table no_such_run] code output
report results_table_missing_run_fails [expr {$code != 0}] $output
