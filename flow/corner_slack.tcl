# Worst paths at each corner
# The routed design with its extracted parasitics, one section for each corner and check.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report_file

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report_file a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format end -digits 4 >> $report_file
  }
}
