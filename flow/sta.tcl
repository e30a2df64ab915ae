read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
source [file join [file dirname [info script]] window.sdc]

set report $::env(STA_REPORT)
set handle [open $report w]
puts $handle "liberty [file tail $::env(STA_LIBERTY)]"
close $handle
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -to [get_ports {d[*]}] -path_delay min_max -format full_clock_expanded -digits 3 >> $report
