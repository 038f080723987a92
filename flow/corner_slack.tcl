# Worst slack at each corner

# write one figure a line for lonket.flow
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner {slow fast} {
  puts $report "$corner.setup_slack_ns = [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $report "$corner.hold_slack_ns = [format %.4f [sta::worst_slack -min -corner $corner]]"
}
close $report
