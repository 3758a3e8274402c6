# READ
# Run by the stock flow's run target, which exports its settings. TIMING_CORNER names one
# corner a session, so that no delay of the other corner mixes in.
set corner $::env(TIMING_CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# REPORT
# The worst slacks are the figures. The paths and the constraint checks are for reading.
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -unconstrained -digits 4
check_setup -verbose
