# Corner figures of the routed logic

set channel [open $::env(REPORTS_DIR)/6_corners.rpt w]

# Write each corner's worst slacks
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $channel "$corner setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $channel "$corner hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}

# Write the electrical and antenna counts
puts $channel "max_slew_violations [sta::max_slew_violation_count]"
puts $channel "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $channel "max_fanout_violations [sta::max_fanout_violation_count]"
puts $channel "antenna_violations [check_antennas]"
close $channel
