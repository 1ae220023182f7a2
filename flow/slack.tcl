# Worst slack of the routed sequencer at one corner
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# Derate by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst setup and hold paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the period and both slacks for the parser
check_setup -verbose
set clocks [all_clocks]
if { [llength $clocks] != 1 } {
  error "expected one clock, found [llength $clocks]"
}
puts [format "SLACK $::env(FLOW_CORNER) period %.4f" [get_property [lindex $clocks 0] period]]
set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "SLACK $::env(FLOW_CORNER) setup %.4f" $setup]
puts [format "SLACK $::env(FLOW_CORNER) hold %.4f" $hold]
