# power of the routed clock recovery at typical from one frame's own activity, in openroad:
# the routed parasitics, the constraints with the built tree, and the gate-level run's VCD

foreach name {CDR_RESULTS CDR_LIBERTY CDR_SPEF CDR_SDC CDR_VCD CDR_SCOPE CDR_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "cdr_power: $name is not set"
        exit 1
    }
}

read_db [file join $::env(CDR_RESULTS) 6_final.odb]
foreach liberty $::env(CDR_LIBERTY) { read_liberty $liberty }
read_spef $::env(CDR_SPEF)
set ::clock_tree_built 1
source $::env(CDR_SDC)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(CDR_SCOPE) $::env(CDR_VCD)
set report $::env(CDR_REPORT)
file delete -force $report
set out [open $report w]
puts $out "activity annotation"
close $out
report_activity_annotation >> $report
report_power -digits 4 >> $report
