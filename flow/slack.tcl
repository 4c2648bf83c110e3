# Routed slack at one corner

# Load the routed design
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_RESULTS)/6_final.v
link_design karvane_cal
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Check the constraints
report_parasitic_annotation -report_unannotated
if { ![check_setup -verbose] } {
  error "check_setup found untimed parts of the design"
}

# Report the worst paths
report_checks -path_delay max -group_path_count 2 -digits 3
report_checks -path_delay min -group_path_count 2 -digits 3

# Take the worst of setup and hold
# OpenSTA gives an infinite slack when no path is timed, which must not pass as margin.
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no timed path behind slack $slack"
  }
}
puts [format "setup_slack_ns %.3f" $setup]
puts [format "hold_slack_ns %.3f" $hold]
puts [format "worst_slack_ns %.3f" [expr { min($setup, $hold) }]]
