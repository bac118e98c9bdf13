# Worst slack of every path group at each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report_file a]
    puts $channel "Corner: $corner, path delay $delay"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report_file
  }
}
