# ---------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack of each corner
# ---------------------------------------------------------------------------

# The stock report gives only the worst over all corners, so each corner's
# own figure is written beside it (6_corner_slack.rpt, in ns).
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report [format "%-6s %-6s %s" $corner $check [sta::format_time $slack 4]]
  }
}
close $report
