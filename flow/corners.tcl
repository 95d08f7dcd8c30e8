# WORST SLACK AT EACH CORNER
# Read after the flow's own extraction, with the SDC's derates.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
puts $report [format "setup worst %.4f" [sta::worst_slack -max]]
puts $report [format "hold worst %.4f" [sta::worst_slack -min]]

# CLOCK PERIOD
foreach clock [all_clocks] {
  puts $report [format "period [get_name $clock] %.4f" [get_property $clock period]]
}

# UNCONSTRAINED REGISTER ENDPOINTS
# A clock on a missing port leaves the registers unclocked, and OpenSTA then reports an
# infinite slack with only a warning. Every data, set and reset pin must have a finite
# setup or recovery slack. A pin tied to a constant has no arrival and is skipped.
set endpoints [dict create]
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins]] {
  dict set endpoints [get_full_name $pin] $pin
}
set unconstrained 0
dict for {name pin} $endpoints {
  if { [sta::pin_sim_logic_value $pin] in {0 1} } {
    continue
  }
  set slack [get_property $pin slack_max]
  if { ![string is double -strict $slack] || abs($slack) >= 1e30 } {
    puts "unconstrained register endpoint $name"
    incr unconstrained
  }
}
puts $report "unconstrained $unconstrained"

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
