# Worst slack by corner

# Write one line per check and corner
# The flow's own metrics keep only the worst over all corners, and the
# typical corner is loaded for power alone.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at corner $corner"
    }
    puts $report "$check $corner [sta::format_time [$path slack] 4]"
  }
}
close $report
