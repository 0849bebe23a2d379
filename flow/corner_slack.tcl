# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

# Write setup and hold for every corner
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach side {max min} {
    puts $report "worst slack $side [format %.4f [sta::worst_slack -$side -corner $corner]]"
  }
}
close $report
