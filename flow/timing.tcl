# ==============================================================================
# timing.tcl : final design timed at one corner with 5 % derates
# ==============================================================================

set results $::env(FLOW_RESULTS)
set corner  $::env(TIMING_CORNER)

read_liberty $::env(TIMING_LIBERTY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

if { [llength [all_clocks]] != 1 } {
  error "expected the one clock of the design, found [llength [all_clocks]]"
}

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# With no path constrained the slack comes back as infinite, which must not
# read as met.

set setup_slack [sta::worst_slack -max]
set hold_slack  [sta::worst_slack -min]
foreach slack [list $setup_slack $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no constrained path at the $corner corner (slack $slack)"
  }
}

puts [format "setup_slack_%s_ns = %.4f" $corner $setup_slack]
puts [format "hold_slack_%s_ns = %.4f"  $corner $hold_slack]
