# ----------------------------------------------------------------------------
# corner_slack.tcl    Worst slack of each corner after extraction
# ----------------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%-6s %-6s %12.4f" $corner setup [worst_slack -max -corner $corner]]
  puts $report [format "%-6s %-6s %12.4f" $corner hold  [worst_slack -min -corner $corner]]
}
close $report
