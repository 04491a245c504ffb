* prediv (behavioural): divide-by-64 counter A on the rise of clk0 (= ph0),
* B = A captured on the rise of clk4 (= ph4); rst_n low clears both.
* A is a ripple of toggle flops (10 ps a stage, so a[5] settles 60 ps after
* clk0, inside the plan's 0.4 T at 640 MHz); B is six D flops on clk4.
.subckt prediv clk0 clk4 rst_n a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 VDD VSS
* clk4 (ph4) is a digital node of the behavioural dco
Ain [clk0 rst_n VDD] [dclk0 drst_n done] pin
.model pin adc_bridge in_low={behav_vdd/2} in_high={behav_vdd/2} rise_delay=1e-12 fall_delay=1e-12
Arst drst_n drst pinv
.model pinv d_inverter rise_delay=1e-12 fall_delay=1e-12
* Bit k toggles when bit k-1 falls (the rise of its complement).
Aa0 done dclk0 NULL drst da0 dn0 ptff
Aa1 done dn0   NULL drst da1 dn1 ptff
Aa2 done dn1   NULL drst da2 dn2 ptff
Aa3 done dn2   NULL drst da3 dn3 ptff
Aa4 done dn3   NULL drst da4 dn4 ptff
Aa5 done dn4   NULL drst da5 dn5 ptff
.model ptff d_tff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1e-12 fall_delay=1e-12 ic=0
Ab0 da0 clk4 NULL drst db0 NULL pdff
Ab1 da1 clk4 NULL drst db1 NULL pdff
Ab2 da2 clk4 NULL drst db2 NULL pdff
Ab3 da3 clk4 NULL drst db3 NULL pdff
Ab4 da4 clk4 NULL drst db4 NULL pdff
Ab5 da5 clk4 NULL drst db5 NULL pdff
.model pdff d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1e-12 fall_delay=1e-12 ic=0
Aout [da0 da1 da2 da3 da4 da5 db0 db1 db2 db3 db4 db5] [a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5] pout
.model pout dac_bridge out_low=0 out_high={behav_vdd} t_rise=40p t_fall=40p
.ends prediv
