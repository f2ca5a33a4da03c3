# clock recovery benches: the reset test and the self-checking bench on known answers

proc run_tool {script args} {
    set code [catch {exec [info nameofexecutable] [file join $::root rtl $script] {*}$args 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $code $figures $output]
}

set cdr_cases [file join $root tests cases cdr]
set cdr_work [file join $root build tests cdr]
file delete -force $cdr_work
file mkdir $cdr_work

# reset test
lassign [run_tool cdr_reset.tcl -rtl [file join $cdr_cases one_unreset.sv] -dir $cdr_work] code figures output
report cdr_reset_finds_one_unreset_register [expr {!$code && [dict get $figures unknown_outputs] == 1}] $output
lassign [run_tool cdr_reset.tcl -rtl [file join $cdr_cases all_reset.sv] -dir $cdr_work] code figures output
report cdr_reset_all_reset_is_zero [expr {!$code && [dict get $figures unknown_outputs] == 0}] $output
lassign [run_tool cdr_reset.tcl -rtl [file join $cdr_cases no_such.sv] -dir $cdr_work] code figures output
report cdr_reset_missing_rtl_fails [expr {$code != 0 && ![dict exists $figures unknown_outputs]}] $output

# self-checking bench, one short case: the design, then a copy whose chips come out inverted
set short {-counted 200 -cases fast_9_rate100_pwe0}
lassign [run_tool cdr_bench.tcl {*}$short -dir $cdr_work] code figures output
report cdr_bench_clean_case [expr {!$code && [dict get $figures failures] == 0 && [dict get $figures chips] == 200}] $output

set in [open [file join $root rtl haste_cdr.sv]]
set text [read $in]
close $in
set inverted [string map {"chip <= decided;" "chip <= !decided;"} $text]
set copy [file join $cdr_work inverted_chip.sv]
set out [open $copy w]
puts -nonewline $out $inverted
close $out
lassign [run_tool cdr_bench.tcl {*}$short -rtl $copy -dir $cdr_work] code figures output
report cdr_bench_inverted_chips_fail [expr {$inverted ne $text && !$code && [dict get $figures failures] >= 200}] $output
lassign [run_tool cdr_bench.tcl {*}$short -rtl [file join $cdr_cases no_such.sv] -dir $cdr_work] code figures output
report cdr_bench_missing_rtl_fails [expr {$code != 0 && ![dict exists $figures failures]}] $output

# verilator's lint on the RTL, every warning on
set code [catch {exec verilator --lint-only -Wall [file join $root rtl haste_cdr.sv] 2>@1} output]
report cdr_rtl_lint_clean [expr {!$code && ![regexp {%(Warning|Error)} $output]}] $output
