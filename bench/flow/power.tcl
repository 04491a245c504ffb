# Power of the routed logic from a simulated window's activity
read_liberty $env(FLOW_LIB)
read_verilog $env(FLOW_NETLIST)
link_design troughtrack_logic
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)
read_vcd -scope $env(FLOW_SCOPE) $env(FLOW_VCD)

# Annotation: every cell output must take its activity from the VCD, not from propagation
sta::redirect_string_begin
report_activity_annotation -report_unannotated
set listing [sta::redirect_string_end]
set vcd_pins 0
regexp -line {^vcd\s+(\d+)} $listing match vcd_pins
set bare 0
foreach line [split $listing "\n"] {
  set pin [get_pins -quiet [string trim $line]]
  if { $pin ne "" && [get_property $pin direction] eq "output" } {
    incr bare
  }
}
puts "vcd_pins $vcd_pins"
puts "cell_outputs [llength [get_pins -hierarchical -filter "direction==output" *]]"
puts "outputs_without_vcd $bare"

report_power -digits 6 > $env(FLOW_OUT)/power.rpt
exit
