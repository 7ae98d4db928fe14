# LAYOUT AND PARASITICS
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
set spef [file rootname $::env(TIMING_REPORT)].spef
write_spef $spef
read_spef $spef

# CONSTRAINTS
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# SLACK
set report [open $::env(TIMING_REPORT) w]
puts $report "corner $::env(TIMING_CORNER)"
close $report
report_worst_slack -max -digits 4 >> $::env(TIMING_REPORT)
report_worst_slack -min -digits 4 >> $::env(TIMING_REPORT)

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
