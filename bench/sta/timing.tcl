# Setup and hold of the synthesised logic at one Liberty corner
read_liberty $env(STA_LIB)
read_verilog $env(STA_OUT)/netlist.v
link_design troughtrack_logic

create_clock -name ref_clk -period 25.0 [get_ports ref_clk]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# tdc_q settles 622 ps after the rising edge at ss_hot (q_settle_ps of tdc_sweep)
# and holds until the next rising edge; its phase is captured on the falling edge.
set_input_delay -clock ref_clk -max 0.65 [get_ports tdc_q*]
set_input_delay -clock ref_clk -min 0.10 [get_ports tdc_q*]

# Register port: a bus master on ref_clk, a fifth of the cycle each way
set_input_delay -clock ref_clk 5.0 [get_ports {reg_we reg_addr* reg_wdata*}]
set_output_delay -clock ref_clk 5.0 [get_ports {reg_rdata* lock lol quad_en}]

# rst_n is asynchronous and synchronised inside
set_false_path -from [get_ports rst_n]

# The code register beside the DCO: 1.0 ns stands for its setup and the route to
# it until the code register's own bench measures them
set_output_delay -clock ref_clk -max 1.0 [get_ports {band_d* fine_d*}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {band_d* fine_d*}]

# Wires are not placed yet: 5 fF on every net (25 um at 0.2 fF/um)
set_load 0.005 [get_nets *]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

report_checks -path_delay max -group_path_count 5 -digits 3 > $env(STA_OUT)/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > $env(STA_OUT)/hold.rpt
report_checks -path_delay max -to [get_ports {band_d* fine_d*}] -digits 3 > $env(STA_OUT)/code.rpt
report_checks -path_delay max -through [get_nets -hierarchical *phi_cap*] -digits 3 > $env(STA_OUT)/half.rpt
puts "setup_slack_ns [format %.3f [worst_slack -max]]"
puts "hold_slack_ns [format %.3f [worst_slack -min]]"
exit
