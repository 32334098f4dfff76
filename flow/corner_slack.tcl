# Slack of the routed block at one corner
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)

# Report the worst path both ways
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
