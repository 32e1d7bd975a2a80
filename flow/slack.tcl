# one corner's Liberty, the routed database and the flow's own parasitics
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# unconstrained paths
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
  -generated_clocks > $::env(CHECK_FILE)

report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(PATH_FILE)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(PATH_FILE)
puts "setup [sta::worst_slack -max]"
puts "hold [sta::worst_slack -min]"
