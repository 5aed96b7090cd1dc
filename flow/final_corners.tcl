# the stock report gives the worst slack over both corners, so each corner is reported alone
set stream [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $stream "corner $corner"
  foreach kind {max min} {
    puts $stream [format "worst slack %s %.4f" $kind [expr {[sta::worst_slack_scene $scene $kind] * 1e9}]]
  }
}
close $stream
