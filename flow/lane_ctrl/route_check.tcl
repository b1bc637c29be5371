# Unrouted nets after detailed routing

# Count every signal net with two or more pins that has no wire.
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    lappend unrouted [$net getName]
  }
}

# Write the count, then the names
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
puts $report "unrouted_nets = [llength $unrouted]"
foreach name $unrouted {
  puts $report $name
}
close $report
puts "Unrouted nets: [llength $unrouted]"
