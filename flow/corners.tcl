# POST_FINAL_REPORT_TCL: the final session's worst setup and hold slack at each corner.
# The stock final report gives the worst over all corners; these come from the same
# session, on its extracted parasitics and with the SDC's derate, one corner at a time.
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $min_max]
    puts $report "worst slack $check $corner [format %.4f $slack]"
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
  }
}
close $report
