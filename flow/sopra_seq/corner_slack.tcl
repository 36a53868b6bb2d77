# Worst slack of every path group at each corner, for measure/seq_flow.py
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]

proc corner_heading { report text } {
  set stream [open $report a]
  puts $stream "\n$text"
  close $stream
}

foreach corner $::env(CORNERS) {
  corner_heading $report "corner $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  corner_heading $report "corner $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
}
