# Routed timing at one corner

# Expect the Liberty, the routed database, its SPEF and the constraints from the caller.
foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "timing.tcl: $name is not set"
  }
}
set corner $::env(TIMING_CORNER)

# Load one corner
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Read the constraints as after the tree, with propagated clocks
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Set the 5% derate here as well, so the figures carry it whatever the constraints say
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Worst paths
puts "== $corner: worst setup path"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== $corner: worst hold path"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== $corner: constraint check"
check_setup -verbose
puts "== $corner: end of constraint check"

puts "== $corner: slew, capacitance and fanout violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst slacks, recovery and removal included
puts "== $corner: worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
