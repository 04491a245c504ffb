# Routed logic at one Liberty corner
source [file join [file dirname [info script]] load.tcl]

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

# Nets with loads but no parasitics: a dangling output may have none
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated [sta::redirect_string_end]
set bare 0
foreach name [split $unannotated "\n"] {
  set name [string trim $name]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin ne "" } {
    set net [get_nets -quiet -of_objects $pin]
  } else {
    set net [get_nets -quiet $name]
  }
  if { $net eq "" || [llength [get_pins -quiet -of_objects $net -filter "direction==input"]] > 0 } {
    incr bare
  }
}
puts "unannotated_loaded_nets $bare"

puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
exit
