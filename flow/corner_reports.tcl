# ----------------------------------------------------------------------------
# corner_reports.tcl - routed timing of each corner alone
# ----------------------------------------------------------------------------

# The stock reports give the worst path over all corners. These give the
# worst path of every path group at each corner, from the extracted
# parasitics that the final report has read.
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
  set handle [open $report w]
  puts $handle "corner $corner"
  close $handle

  foreach {delay check} {max setup min hold} {
    set handle [open $report a]
    puts $handle "\n==== $check"
    close $handle
    report_checks -scenes $corner -path_delay $delay \
      -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
  }
}
