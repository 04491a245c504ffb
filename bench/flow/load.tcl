# Routed logic with its parasitics at one Liberty corner
read_liberty $env(FLOW_LIB)
read_verilog $env(FLOW_NETLIST)
link_design troughtrack_logic
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_SPEF)
