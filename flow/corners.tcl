# WORST SLACK AT EACH CORNER
# Read after the flow's own extraction, with the SDC's derates.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
puts $report [format "setup worst %.4f" [sta::worst_slack -max]]
puts $report [format "hold worst %.4f" [sta::worst_slack -min]]

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted $unrouted"
close $report
