* tdc (behavioural): 20 samplers on the rise of ref.
*   q[7:0] = ph[7:0], q[13:8] = a[5:0], q[19:14] = b[5:0].
* Clock-to-q 100 ps, about a TSPC flop's; the samplers have no skew, no
* metastability and no aperture: an edge is caught where the bridges see it
* (within one time step, which the deck's step limit bounds).
.subckt tdc ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 VDD VSS
* ph1..ph7 are digital nodes of the behavioural dco
Ain [ref ph0 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5]
+ [dref d0 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19] tin
.model tin adc_bridge in_low={behav_vdd/2} in_high={behav_vdd/2} rise_delay=1e-12 fall_delay=1e-12
Aq0  d0  dref NULL NULL dq0  NULL tff
Aq1  ph1 dref NULL NULL dq1  NULL tff
Aq2  ph2 dref NULL NULL dq2  NULL tff
Aq3  ph3 dref NULL NULL dq3  NULL tff
Aq4  ph4 dref NULL NULL dq4  NULL tff
Aq5  ph5 dref NULL NULL dq5  NULL tff
Aq6  ph6 dref NULL NULL dq6  NULL tff
Aq7  ph7 dref NULL NULL dq7  NULL tff
Aq8  d8  dref NULL NULL dq8  NULL tff
Aq9  d9  dref NULL NULL dq9  NULL tff
Aq10 d10 dref NULL NULL dq10 NULL tff
Aq11 d11 dref NULL NULL dq11 NULL tff
Aq12 d12 dref NULL NULL dq12 NULL tff
Aq13 d13 dref NULL NULL dq13 NULL tff
Aq14 d14 dref NULL NULL dq14 NULL tff
Aq15 d15 dref NULL NULL dq15 NULL tff
Aq16 d16 dref NULL NULL dq16 NULL tff
Aq17 d17 dref NULL NULL dq17 NULL tff
Aq18 d18 dref NULL NULL dq18 NULL tff
Aq19 d19 dref NULL NULL dq19 NULL tff
.model tff d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1e-12 fall_delay=1e-12 ic=0
Aout [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 dq16 dq17 dq18 dq19]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19] tout
.model tout dac_bridge out_low=0 out_high={behav_vdd} t_rise=50p t_fall=50p
.ends tdc
