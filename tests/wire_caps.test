# top-level wire loads from extracted netlists, on two made-up blocks in a row

set wire_cases [file join $root tests cases wire_caps]

proc wire_caps {extracted args} {
    set command [list [info nameofexecutable] [file join $::root tools wire_caps.tcl] \
        -top [file join $::wire_cases top.spice] -extracted [file join $::wire_cases $extracted] {*}$args]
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
