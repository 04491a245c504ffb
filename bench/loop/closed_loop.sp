* troughtrack closed-loop run: @TITLE@
* The whole loop: the top (spice/troughtrack.spice) on this deck's blocks, the
* reference-rate logic (rtl/troughtrack_logic.sv) in d_cosim (Icarus) through
* bench/loop/cosim_top.sv. Placeholders @NAME@ are filled by bench/loop/closedloop.py.

* ---- Include ----------------------------------------------------------------
@INCLUDES@

* ---- Options ----------------------------------------------------------------
* chgtol 0.1 pC (default 0.01 pC): the charge floor of the truncation test.
* Without it the lightly loaded tap outputs and sampler nodes (a few to 40 fC)
* held the step at 20-30 ps and rejected one step in four at ff_cold; the ring
* nodes (about 0.45 pC) keep their charge-relative test. 43 % less time at
* tt and ff_cold (80 ns slices of the whole deck).
.options method=trap chgtol=1e-13 @OPTIONS@

* ---- Parameters -------------------------------------------------------------
.param loop_vdd=@VDD@
.param behav_vdd=@VDD@

* ---- Sources ----------------------------------------------------------------
* Fabric supply switched on at t = 0 (0 to the corner's value in 1 ns, so the
* operating point is the unpowered circuit and the por sees a power-up); the
* por releases on its own some 200-300 ns later.
VDD VDD 0 PWL(0 0 1n {loop_vdd})
VSS VSS 0 0
* 40 MHz CMOS reference with 2 ns edges; first rise begins at 10 ns.
VREF REF_IN 0 PULSE(0 {loop_vdd} 10n 2n 2n 10.5n 25n)
VRST RST_N 0 {loop_vdd}

* ---- DUT --------------------------------------------------------------------
Xtop REF_IN CLK_I CLK_Q band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 quad_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ ref_clk por_n VDD VSS troughtrack
* Fabric clock loads, 0.5 pF on each output (specification).
CLI CLK_I 0 0.5p
CLQ CLK_Q 0 0.5p

* The logic. Inputs are read at mid-supply; the logic captures tdc_q on the
* falling edge of ref_clk, 12 ns after the samplers settle, so a bridge's
* conversion one time step late does not matter there.
Alin [RST_N por_n ref_clk q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [drst dpor dref dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] lin
.model lin adc_bridge in_low={loop_vdd/2} in_high={loop_vdd/2} rise_delay=1e-12 fall_delay=1e-12
Alogic [drst dpor dref dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [ddone dloop dsat dqen db4 db3 db2 db1 db0 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0] logic
* 300 ps from ref_clk to the codes: a sky130_fd_sc_hd flop's clock-to-q and its
* drive into the 100 um code wires.
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=300p
Alout [ddone dloop dsat dqen db4 db3 db2 db1 db0 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0]
+ [loop_done loop_on sat quad_en band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] lout
.model lout dac_bridge out_low=0 out_high={loop_vdd} t_rise=100p t_fall=100p

* ---- Measures ---------------------------------------------------------------
* Made by the script from the written vectors: reference edges, the switch
* marker, the ring's ph0 edges and the supply current.

* ---- Control ----------------------------------------------------------------
.control
* ngspice cuts the truncation tolerance trtol from 7 to 1 wherever XSPICE
* devices are present (here the logic's bridges), which doubles the time
* points and rejects a step in four; the analog part needs no more than the
* default 7, and the bridges' timing rests on their own delays.
set xtrtol=7
* The run ends when the logic wrapper says so (loop_done, half a reference
* cycle after the last edge of the run); tstop only bounds it.
save v(ref_clk) v(loop_on) v(loop_done) v(xtop.ph0) i(VDD)
stop when v(loop_done) > @VHALF@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata loop_wave.txt v(ref_clk) v(loop_on) v(xtop.ph0) i(VDD)
.endc
.end
