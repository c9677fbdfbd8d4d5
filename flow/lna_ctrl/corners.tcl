# Worst paths at each corner

# Write setup and hold paths for every corner, because the stock report
# names only the worst path over all corners
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set handle [open $corner_report a]
    puts $handle "\n=========================================================================="
    puts $handle "finish report_checks -corner $corner -path_delay $delay"
    puts $handle "--------------------------------------------------------------------------"
    close $handle
    report_checks -corner $corner -path_delay $delay -digits 4 \
      -fields {slew cap input net fanout} -format full_clock_expanded >> $corner_report
  }
}
