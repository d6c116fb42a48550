# Routed timing at one corner

read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_NETLIST)
link_design cal_fsm
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Derate cells and nets, early and late
set derate_pct 5.0
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind [expr {1.0 - $derate_pct / 100.0}]
  set_timing_derate -late $kind [expr {1.0 + $derate_pct / 100.0}]
}

# Keep the reports beside the figures
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "period_ns = [get_property [get_clocks clk] period]"
puts "derate_pct = $derate_pct"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
