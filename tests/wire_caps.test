# top-level wire loads and couplings from extracted netlists, on two made-up blocks in a row

set wire_cases [file join $root tests cases wire_caps]

proc wire_caps {extracted args} {
    set command [list [info nameofexecutable] [file join $::root tools wire_caps.tcl] \
        -top [file join $::wire_cases top.spice] -extracted [file join $::wire_cases $extracted] -victims env {*}$args]
    set code [catch {exec {*}$command 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+) fF$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $code $figures $output]
}

lassign [wire_caps extracted] code figures output
set wanted {wire_rfin 2.00 wire_env 10.00 wire_dout 5.00 coupling_dout_env 4.000 coupling_sout_env 0.000}
set ok [expr {!$code}]
foreach {name value} $wanted {
    if {![dict exists $figures $name] || abs([dict get $figures $name] - $value) > 0.005} { set ok 0 }
}
report wire_caps_known_answer $ok $output

set include [file join $root build tests wire_caps.inc]
file mkdir [file dirname $include]
file delete -force $include
lassign [wire_caps extracted -write $include] code figures output
set text ""
if {[file exists $include]} {
    set channel [open $include]
    set text [read $channel]
    close $channel
}
report wire_caps_include_names_nodes [expr {!$code && [string match "*cw_env xdut.env 0 10.00f*" $text]
    && [string match "*cw_rfin rfin 0 2.00f*" $text] && [string match "*cw_dout dout 0 5.00f*" $text]}] $text

lassign [wire_caps garbled] code figures output
report wire_caps_garbled_value_fails [expr {$code != 0 && ![dict size $figures]}] $output
lassign [wire_caps short] code figures output
report wire_caps_macro_under_its_blocks_fails [expr {$code != 0}] $output
lassign [wire_caps no_such_folder] code figures output
report wire_caps_missing_netlist_fails [expr {$code != 0}] $output

# every coupling into env, split between the blocks and the top level
lassign [wire_caps couplings] code figures output
set rows {}
foreach line [split $output \n] {
    if {[regexp {^env (\S+) (\S+) (\S+) (\S+)$} $line -> aggressor macro blocks top]} { dict set rows $aggressor [list $macro $blocks $top] }
}
set wanted {vss {31.000 25.000 6.000} dout {4.000 1.000 3.000} xa_mid {0.800 0.500 0.300} net_3_1_4_2 {0.300 - -} rest_of_1 {0.004 - -}}
set ok [expr {!$code && [dict size $rows] == [dict size $wanted]}]
dict for {aggressor values} $wanted {
    if {![dict exists $rows $aggressor] || [dict get $rows $aggressor] ne $values} { set ok 0 }
}
set order [lmap line [split $output \n] {expr {[regexp {^env (\S+) } $line -> aggressor] ? $aggressor : [continue]}}]
if {$order ne {vss dout xa_mid net_3_1_4_2 rest_of_1}} { set ok 0 }
report wire_caps_couplings_known_answer $ok $output

set command [list [info nameofexecutable] [file join $root tools wire_caps.tcl] -top [file join $wire_cases top.spice] \
    -extracted [file join $wire_cases couplings] -victims "env thr"]
report wire_caps_missing_victim_fails [expr {[catch {exec {*}$command 2>@1} output] && [string match "*no net thr*" $output]}] $output
