# the stock final report gives the worst slack over both corners, so each corner's own is
# added to the metrics from the same session and parasitics
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $min_max]
    puts $report "worst slack $check $corner [format %.4f $slack]"
    utl::metric_float "timing__${check}__ws__corner:$corner" $slack
  }
}
close $report
