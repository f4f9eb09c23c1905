# Worst slack of each path group at each corner, after extraction, with the SDC's derates
set report $::env(REPORTS_DIR)/6_corners.rpt
# report_units takes no redirection
sta::redirect_file_begin $report
report_units
sta::redirect_file_end
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "\n$corner $check"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
