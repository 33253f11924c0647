set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded >> $report
  }
}
