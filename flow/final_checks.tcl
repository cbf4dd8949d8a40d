# ==============================================================================
# final_checks.tcl   Antenna check and area of the routed sequencer
# ==============================================================================

read_db $::env(FINAL_ODB)

check_antennas -report_file $::env(ANTENNA_REPORT)
report_design_area
