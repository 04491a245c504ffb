# Routed logic at one Liberty corner
read_liberty $env(FLOW_LIB)
read_verilog $env(FLOW_NETLIST)
link_design troughtrack_logic
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)

# Reports
set out $env(FLOW_OUT)
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {slew cap} > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {slew cap} > $out/hold.rpt
report_checks -path_delay max -from [get_ports tdc_q*] -digits 3 > $out/half_in.rpt
report_checks -path_delay max -from [get_cells *phi_cap*] -digits 3 > $out/half_out.rpt
report_checks -path_delay max -to [get_ports {band_d* fine_d*}] -digits 3 > $out/code.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
check_setup -verbose > $out/check_setup.rpt
if { [info exists env(FLOW_POWER)] } {
  report_power -digits 6 > $out/power.rpt
}

puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
exit
