# Layout against the flow's netlist
set pdk $env(PDK_ROOT)/sky130A
set out $env(FLOW_OUT)
set layout [readnet spice $out/layout.spice]
set source [readnet spice $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
readnet verilog $out/powered.v $source
lvs "$layout troughtrack_logic" "$source troughtrack_logic" $pdk/libs.tech/netgen/sky130A_setup.tcl $out/lvs.rpt -json
