# Run in the final report's session, where both corners and the extracted parasitics are loaded.
set out [open $::env(REPORTS_DIR)/6_figures.rpt w]

# CLOCKS
puts $out "clocks [llength [all_clocks]]"
foreach clock [all_clocks] {
  puts $out "clock_period_ns [get_property $clock period]"
}

# The scene API returns seconds.
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $out "setup_slack_ns $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]"
  puts $out "hold_slack_ns $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]"
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ne "SIGNAL" } { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] eq "NULL" } { incr unrouted }
}
puts $out "unrouted_nets $unrouted"
close $out
