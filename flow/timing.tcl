# LIBRARIES
# One corner alone, so that no clock latency mixes the slow and fast libraries.
set corner $::env(BAFRA_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# REPORTS
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
check_setup -verbose

# Slacks in seconds, whatever the libraries' time unit
puts "bafra_timing $corner setup [sta::worst_slack_cmd max] hold [sta::worst_slack_cmd min]"
