# ==============================================================================
# final_sta.tcl   Slack of the routed sequencer at one library
# ==============================================================================

read_liberty $::env(LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# Paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
