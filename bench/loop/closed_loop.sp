* troughtrack closed loop: @TITLE@
* The top (spice/troughtrack.spice) on this run's cells, the reference-rate
* logic (rtl/) in d_cosim through bench/loop/cosim_top.sv. Placeholders @NAME@
* are filled by bench/loop/closedloop.py.

* ---- Include ----------------------------------------------------------------
@INCLUDES@

* ---- Options ----------------------------------------------------------------
* chgtol 0.1 pC (default 0.01 pC): the lightly loaded tap outputs and sampler
* nodes (a few to 40 fC) otherwise hold the step far below its limit and reject
* one step in four at ff_cold. The ring nodes (about 0.45 pC) keep their
* charge-relative test. KLU: SPARSE 1.3 is this build's default, and KLU
* takes a third off the whole deck's time. No device bypass: it took a fifth
* off the ten transistor cycles but moved their correction at tt by a cycle
* (doc/convergence.md).
.options method=trap chgtol=1e-13 klu

* ---- Parameters -------------------------------------------------------------
.param loop_vdd=@VDD@
.param behav_vdd=@VDD@
@PARAMS@

* ---- Sources ----------------------------------------------------------------
* Supply up in the operating point. With a transistor por the bench holds
* por_n low at t = 0 (.ic below): the por releases at once and the ring
* starts from its enable.
VDD VDD 0 {loop_vdd}
VSS VSS 0 0
* 40 MHz CMOS reference, 2 ns 10-90 % edges, through 50 Ohm of pad and package.
* Its first edge, about 2.6 ns after the source's delay, loads the logic's
* preset code into the code register (or reloads it where the register starts
* preset). The ring runs from its enable, from about 2 ns.
VREF ref_src 0 PULSE(0 {loop_vdd} @REF_DELAY@ 2.5n 2.5n 10n 25n)
RREF ref_src REF_IN 50

* ---- DUT --------------------------------------------------------------------
Xtop REF_IN CLK_I CLK_Q band_d0 band_d1 band_d2 band_d3 band_d4
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7 fine_d8 fine_d9 quad_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ ref_clk por_n VDD VSS troughtrack
* Fabric clock loads
CLI CLK_I 0 0.5p
CLQ CLK_Q 0 0.5p
@IC@

* ---- Logic ------------------------------------------------------------------
* Clock pin: the input of the logic's clock root (sky130_fd_sc_hd__clkbuf_16, 7.4 fF)
Cclk ref_clk 0 7.4f

* Inputs are read at mid-supply. The logic takes tdc_q on the falling edge of
* ref_clk, 12 ns after the samplers settle, so the bridges' one-step
* uncertainty does not reach it.
Alin [por_n ref_clk q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dpor dref dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] lin
.model lin adc_bridge in_low={loop_vdd/2} in_high={loop_vdd/2} rise_delay=1e-12 fall_delay=1e-12
Alogic [dpor dref dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [ddone dmark dqen dlock dlol db4 db3 db2 db1 db0 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] logic
* Delay from ref_clk to an output pin: clock root, sky130_fd_sc_hd__dfxtp_1
* and sky130_fd_sc_hd__buf_2 at this corner (kit Liberty)
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=@LOGIC_DELAY@
Aout [dmark dqen dlock dlol db4 db3 db2 db1 db0 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]
+ [mark qen_l lock lol b4_l b3_l b2_l b1_l b0_l f9_l f8_l f7_l f6_l f5_l f4_l f3_l f2_l f1_l f0_l] lout
.model lout dac_bridge out_low=0 out_high={loop_vdd} t_rise=20p t_fall=20p
* done rises at the end edge and reaches mid-supply 3 ns later, which covers
* the ph0 edges that the last cycle's phase needs
Adone [ddone] [done] ldone
.model ldone dac_bridge out_low=0 out_high={loop_vdd} t_rise=6n t_fall=20p
* Output pins: the drive of a sky130_fd_sc_hd__buf_2 into its wire
Roqen qen_l quad_en @ROUT@
Rob0 b0_l band_d0 @ROUT@
Rob1 b1_l band_d1 @ROUT@
Rob2 b2_l band_d2 @ROUT@
Rob3 b3_l band_d3 @ROUT@
Rob4 b4_l band_d4 @ROUT@
Rof0 f0_l fine_d0 @ROUT@
Rof1 f1_l fine_d1 @ROUT@
Rof2 f2_l fine_d2 @ROUT@
Rof3 f3_l fine_d3 @ROUT@
Rof4 f4_l fine_d4 @ROUT@
Rof5 f5_l fine_d5 @ROUT@
Rof6 f6_l fine_d6 @ROUT@
Rof7 f7_l fine_d7 @ROUT@
Rof8 f8_l fine_d8 @ROUT@
Rof9 f9_l fine_d9 @ROUT@

* ---- Control ----------------------------------------------------------------
.control
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present (here the
* logic's bridges). That doubles the time points for nothing: the bridges'
* timing rests on their own delays.
set xtrtol=7
* The run ends 3 ns after the logic takes its last edge (done); tstop only bounds it.
save v(ref_clk) v(mark) v(done) v(xtop.ph0) v(CLK_I) i(VDD)
stop when v(done) > @VHALF@
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata loop_wave.txt v(ref_clk) v(mark) v(xtop.ph0) v(CLK_I) i(VDD)
.endc
.end
