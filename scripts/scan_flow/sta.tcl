# Scan chain slack at one corner
set corner $::env(SCAN_CORNER)
set results $::env(RESULTS_DIR)

# Load the routed design
read_liberty $::env(SCAN_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(SCAN_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "%s_setup_slack_ns = %.3f" $corner [worst_slack -max]]
puts [format "%s_hold_slack_ns = %.3f" $corner [worst_slack -min]]
