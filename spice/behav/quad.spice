* quad (behavioural): Johnson divide-by-4 on the rise of clk, i leading q by
* one clk period (90 degrees of the output). en (active high) passes two
* synchronising flops on clk and acts only between whole pulses:
*   q1' = !q2 & (en_s | q1),  q2' = q1
* so a pulse once begun is finished, and with en_s low the pair rests at 00
* (both outputs low). rst_n low clears the pair and the synchroniser. Output
* edges 200 ps, the plan's buffer edge into 0.5 pF.
.subckt quad clk en rst_n i q VDD VSS
Ain [clk en rst_n] [dclk den drst_n] qin
Arst drst_n drst qinv
.model qinv d_inverter rise_delay=1e-12 fall_delay=1e-12
.model qin adc_bridge in_low={behav_vdd/2} in_high={behav_vdd/2} rise_delay=1e-12 fall_delay=1e-12
As1 den  dclk NULL drst den1 NULL qff
As2 den1 dclk NULL drst den2 NULL qff
Ahold [den2 dq1] dhold qor
Anext [dnq2 dhold] dd1 qand
Aq1 dd1 dclk NULL drst dq1 NULL qff
Aq2 dq1 dclk NULL drst dq2 dnq2 qff
.model qff d_dff clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1e-12 fall_delay=1e-12 ic=0
.model qor d_or rise_delay=1e-12 fall_delay=1e-12
.model qand d_and rise_delay=1e-12 fall_delay=1e-12
Aout [dq1 dq2] [i q] qout
.model qout dac_bridge out_low=0 out_high={behav_vdd} t_rise=200p t_fall=200p
.ends quad
