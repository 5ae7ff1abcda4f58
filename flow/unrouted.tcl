set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    incr unrouted
  }
}

# The flow's own check after this hook stops at the first unrouted net, so the count is written here.
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
puts $report "unrouted_nets $unrouted"
close $report
