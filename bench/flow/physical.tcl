# Antenna check, core area, instances and a powered netlist of the routed logic
read_db $env(FLOW_ODB)
set out $env(FLOW_OUT)

# Antenna rule
check_antennas -report_file $out/antenna.rpt

# Core area and instances
set block [ord::get_db_block]
set micron [[[ord::get_db] getTech] getDbUnitsPerMicron]
set core [$block getCoreArea]
set area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
set masters [open $out/masters.txt w]
foreach inst [$block getInsts] {
  puts $masters [[$inst getMaster] getName]
}
close $masters
puts "core_area_um2 [format %.1f $area]"
puts "instances [llength [$block getInsts]]"

# Netlist with supplies and physical cells, for LVS
write_verilog -include_pwr_gnd $out/powered.v

# Netlist for timing, power and simulation: every cell but fill, taps and decaps.
# The flow's 6_final.v also leaves out the antenna diodes, whose pins the
# extraction keeps on their nets, so those nets would be read only in part.
set bare_masters {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    if { [regexp {__(fill|tapvpwrvgnd|decap|lpflow_decapkapwr)_\d+$} [$master getName]] } {
      lappend bare_masters [$master getName]
    }
  }
}
write_verilog -remove_cells $bare_masters $out/routed.v
exit
