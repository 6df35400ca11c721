# Worst slack by corner
# The flow's own metrics give only the worst over both corners, and report_worst_slack
# takes no corner here, so the worst path of each corner is found on its own.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]

foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach delay {max min} {
    set ends [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack]
    if { [llength $ends] == 0 } {
      close $report
      error "no $delay paths at corner $corner"
    }
    puts $report "worst slack $delay [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}

close $report
