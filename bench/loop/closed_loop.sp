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
* takes a third off the whole deck's time.
.options method=trap chgtol=1e-13 klu

* ---- Parameters -------------------------------------------------------------
.param loop_vdd=@VDD@
.param behav_vdd=@VDD@
@PARAMS@

* ---- Sources ----------------------------------------------------------------
* Supply up in the operating point, so the por has released and the preset
* ring nodes start the ring at t = 0
VDD VDD 0 {loop_vdd}
VSS VSS 0 0
* Logic supply, kept apart so the power figure holds the analog blocks alone
VDDL VDDL 0 {loop_vdd}
* 40 MHz CMOS reference, 2 ns 10-90 % edges, through 50 Ohm of pad and package
VREF ref_src 0 PULSE(0 {loop_vdd} 0.5n 2.5n 2.5n 10n 25n)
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
* Clock pin: the root buffer of the logic's clock tree (kit cell) into 60 fF
Xclk ref_clk VSS VSS VDDL VDDL logic_clk sky130_fd_sc_hd__clkbuf_16
Cclk logic_clk 0 60f

* Inputs are read at mid-supply. The logic takes tdc_q on the falling edge of
* ref_clk, 12 ns after the samplers settle, so the bridges' one-step
* uncertainty does not reach it.
Alin [por_n logic_clk q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dpor dref dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] lin
.model lin adc_bridge in_low={loop_vdd/2} in_high={loop_vdd/2} rise_delay=1e-12 fall_delay=1e-12
Alogic [dpor dref dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [ddone dmark dqen dlock dlol db4 db3 db2 db1 db0 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] logic
* Output delay: the kit's sky130_fd_sc_hd__dfxtp_1 clock to Q at this corner
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=@LOGIC_DELAY@
Aout [ddone dmark dqen dlock dlol db4 db3 db2 db1 db0 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]
+ [done mark qen_l lock lol b4_l b3_l b2_l b1_l b0_l f9_l f8_l f7_l f6_l f5_l f4_l f3_l f2_l f1_l f0_l] lout
.model lout dac_bridge out_low=0 out_high={loop_vdd} t_rise=20p t_fall=20p
* Output pins: kit sky130_fd_sc_hd__buf_2 cells into the top's code and enable wires
Xoqen qen_l VSS VSS VDDL VDDL quad_en sky130_fd_sc_hd__buf_2
Xob0 b0_l VSS VSS VDDL VDDL band_d0 sky130_fd_sc_hd__buf_2
Xob1 b1_l VSS VSS VDDL VDDL band_d1 sky130_fd_sc_hd__buf_2
Xob2 b2_l VSS VSS VDDL VDDL band_d2 sky130_fd_sc_hd__buf_2
Xob3 b3_l VSS VSS VDDL VDDL band_d3 sky130_fd_sc_hd__buf_2
Xob4 b4_l VSS VSS VDDL VDDL band_d4 sky130_fd_sc_hd__buf_2
Xof0 f0_l VSS VSS VDDL VDDL fine_d0 sky130_fd_sc_hd__buf_2
Xof1 f1_l VSS VSS VDDL VDDL fine_d1 sky130_fd_sc_hd__buf_2
Xof2 f2_l VSS VSS VDDL VDDL fine_d2 sky130_fd_sc_hd__buf_2
Xof3 f3_l VSS VSS VDDL VDDL fine_d3 sky130_fd_sc_hd__buf_2
Xof4 f4_l VSS VSS VDDL VDDL fine_d4 sky130_fd_sc_hd__buf_2
Xof5 f5_l VSS VSS VDDL VDDL fine_d5 sky130_fd_sc_hd__buf_2
Xof6 f6_l VSS VSS VDDL VDDL fine_d6 sky130_fd_sc_hd__buf_2
Xof7 f7_l VSS VSS VDDL VDDL fine_d7 sky130_fd_sc_hd__buf_2
Xof8 f8_l VSS VSS VDDL VDDL fine_d8 sky130_fd_sc_hd__buf_2
Xof9 f9_l VSS VSS VDDL VDDL fine_d9 sky130_fd_sc_hd__buf_2

* ---- Control ----------------------------------------------------------------
.control
* ngspice cuts trtol from 7 to 1 wherever XSPICE devices are present (here the
* logic's bridges). That doubles the time points for nothing: the bridges'
* timing rests on their own delays.
set xtrtol=7
* The run ends half a reference cycle after its last edge (done); tstop only bounds it.
save v(ref_clk) v(mark) v(done) v(xtop.ph0) v(CLK_I) i(VDD)
stop when v(done) > @VHALF@
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata loop_wave.txt v(ref_clk) v(mark) v(xtop.ph0) v(CLK_I) i(VDD)
.endc
.end
