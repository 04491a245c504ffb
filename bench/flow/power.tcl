# Power of the routed logic from a simulated window's activity
source [file join [file dirname [info script]] load.tcl]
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
