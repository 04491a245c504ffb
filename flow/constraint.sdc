# troughtrack_logic constraints

# Reference clock
# 40 MHz reference, 25 ns. Edges of 150 ps 10-90 % (the ref_edge limit).
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]
set_input_transition 0.15 [get_ports ref_clk]

# Derate
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Loads and input edges
# The logic sits about 100 um from the DCO side: 20 fF of wire on every output
# (spice/troughtrack.spice) and about 2 fF of flop input on band_d and fine_d.
set_input_transition 0.20 [all_inputs -no_clocks]
set_load 0.020 [get_ports {reg_rdata* lock lol quad_en}]
set_load 0.022 [get_ports {band_d* fine_d*}]

# TDC word
# tdc_q settles 622 ps after the rising edge at ss_hot (q_settle_ps of the
# tdc_sweep bench) and holds until the next rising edge. phase_meter captures
# it on the falling edge, so this is a half-cycle path.
set_input_delay -clock ref_clk -max 0.65 [get_ports tdc_q*]
set_input_delay -clock ref_clk -min 0.10 [get_ports tdc_q*]

# Code register beside the DCO
# codereg's flops need 32 ps of setup and 142 ps of hold at ss_hot, data at
# their input against ref_clk at codereg's pin (bench/sta/codereg_setup.sp).
# The 100 um route adds about 1 ps of RC beyond its load, which set_load
# carries. Both share ref_clk's net with the logic's port.
set_output_delay -clock ref_clk -max 0.04 [get_ports {band_d* fine_d*}]
set_output_delay -clock ref_clk -min -0.15 [get_ports {band_d* fine_d*}]

# Register port
# A bus master on ref_clk with a fifth of the cycle each way. Its launch is
# at least 0.1 ns after the edge, and it holds for 0 ns after it.
set_input_delay -clock ref_clk -max 5.0 [get_ports {reg_we reg_addr* reg_wdata*}]
set_input_delay -clock ref_clk -min 0.1 [get_ports {reg_we reg_addr* reg_wdata*}]
set_output_delay -clock ref_clk -max 5.0 [get_ports reg_rdata*]
set_output_delay -clock ref_clk -min 0.0 [get_ports reg_rdata*]

# Status and enable outputs
# lock and lol go to the fabric on ref_clk. quad_en meets quad's own
# synchroniser, so the same fifth of the cycle only bounds it.
set_output_delay -clock ref_clk -max 5.0 [get_ports {lock lol quad_en}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {lock lol quad_en}]

# Reset
# rst_n is asynchronous and released through rst_sync, whose two flops take
# the release's metastability. Its assertion keeps a bound of one cycle to
# their clears, with no hold or removal check.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay 25.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
