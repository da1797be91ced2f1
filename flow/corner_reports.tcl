# Final timing of each library corner on the extracted parasitics, a report a corner
proc append_section { report title body } {
  set stream [open $report a]
  puts $stream $title
  close $stream
  sta::redirect_file_append_begin $report
  uplevel 1 $body
  sta::redirect_file_end
}

foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_timing_${corner}.rpt
  file delete $report
  append_section $report "corner $corner" { report_units }
  append_section $report "== setup" {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
  }
  append_section $report "== hold" {
    report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
  }
}
