# Slack at each corner and layout checks of the routed mixer_control

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack
foreach corner {slow fast} {
    puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner \
        [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}

# Antennas and the router's rules, fill cells included
check_antennas
puts "antenna_violations [ant::antenna_violation_count]"
drt::check_drc -output_file $::env(FINAL_DRC_REPORT)
