# Worst slack of each corner and path group at 6_final, after extraction

# The flow's own final report gives only the worst over both corners, so
# each corner is reported here from the same session, SDC and parasitics.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "=========================================================================="
    puts $channel "corner $corner report_checks -path_delay $delay"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
