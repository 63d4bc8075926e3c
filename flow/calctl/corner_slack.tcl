# ---------------------------------------------------------------------------
# corner_slack.tcl   worst setup and hold slack of each corner
# ---------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %14s %14s" corner setup_ns hold_ns]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts $report [format "%-8s %14.4f %14.4f" $corner $setup $hold]
}
close $report
