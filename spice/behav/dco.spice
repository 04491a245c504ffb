* dco (behavioural): ring DCO as its ports say, linear in the code
*   f = behav_f0_ghz + band*behav_dband_ghz + fine*behav_lsb_ghz (GHz),
* ph[k] rising k*T/8 after ph[0], 50 % duty. The three global parameters come
* from the deck: bench/loop.py fits them to the corner's transistor DCO (the
* band, the start code and the fine LSB there); bench/behav.py uses the
* architecture's first-cut code map (250 MHz at band 0, fine 0; 32 MHz a band;
* 0.18 MHz a fine code). en low holds the ring (the oscillator's floor: 0 V of
* control gives 1 kHz, then 1 GHz a volt). ph0 is analog, at behav_vdd; ph1
* to ph7 are XSPICE digital nodes, for the behavioural prediv, tdc and quad.
.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 VDD VSS
* Code to frequency in GHz (1 V = 1 GHz); bits read as fractions of the supply.
Bf fghz VSS V = {(behav_f0_ghz
+ + behav_dband_ghz*(v(band0,VSS) + 2*v(band1,VSS) + 4*v(band2,VSS) + 8*v(band3,VSS) + 16*v(band4,VSS))/max(v(VDD,VSS),0.1)
+ + behav_lsb_ghz*(v(fine0,VSS) + 2*v(fine1,VSS) + 4*v(fine2,VSS) + 8*v(fine3,VSS) + 16*v(fine4,VSS)
+ + 32*v(fine5,VSS) + 64*v(fine6,VSS) + 128*v(fine7,VSS) + 256*v(fine8,VSS) + 512*v(fine9,VSS))/max(v(VDD,VSS),0.1))
+ * min(max(v(en,VSS)/max(v(VDD,VSS),0.1),0),1)}
* One oscillator at 8 f clocks a four-flop Johnson counter: its eight states
* give q0..q3 and their complements, each one 8 f cycle (T/8) after the last,
* so ph[k] rises k T/8 after ph[0] exactly and the duty is 50 %.
Aosc fghz dclk8 osc8
.model osc8 d_osc cntl_array=[0 2] freq_array=[8e3 16.000008e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
Aj0 ph7 dclk8 NULL NULL d0  ph4 jff
Aj1 d0  dclk8 NULL NULL ph1 ph5 jff
Aj2 ph1 dclk8 NULL NULL ph2 ph6 jff
Aj3 ph2 dclk8 NULL NULL ph3 ph7 jff
.model jff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0
* ph1..ph7 stay digital nodes, so only ph0 breaks the time step: the
* behavioural prediv, tdc and quad take them as they are. ph0 is a tap with
* 40 ps edges, about a tap inverter's into its routed load.
Aph [d0] [ph0] tap
.model tap dac_bridge out_low=0 out_high={behav_vdd} t_rise=40p t_fall=40p
.ends dco
