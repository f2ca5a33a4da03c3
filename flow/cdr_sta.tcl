# timing and power of the routed clock recovery at one corner, in openroad

foreach name {CDR_RESULTS CDR_LIBERTY CDR_RC_RULES CDR_SDC CDR_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "cdr_sta: $name is not set"
        exit 1
    }
}

read_db [file join $::env(CDR_RESULTS) 6_final.odb]
foreach liberty $::env(CDR_LIBERTY) { read_liberty $liberty }

# parasitics of this corner
set spef [file rootname $::env(CDR_REPORT)].spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CDR_RC_RULES)
write_spef $spef
read_spef $spef

# the constraints as the flow read them after the tree, derates included
set ::clock_tree_built 1
source $::env(CDR_SDC)
set_propagated_clock [all_clocks]

set report $::env(CDR_REPORT)
file delete -force $report
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
check_setup -verbose >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_power -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report

# the clock's own share, with every data net held still
set_power_activity -input -activity 0
set_power_activity -global -activity 0
report_power -digits 4 > [file rootname $report]_clock_only.rpt
