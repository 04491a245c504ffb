* ref_edge: reference buffer into the TDC's ref tree, its route and the logic's clock pin

*---- Include ------------------------------------------------------------------
.include ../spice/refbuf.spice
.include ../spice/tdc.spice
.include ../spice/codereg.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

*---- Options ------------------------------------------------------------------
.options method=trap

*---- Parameters ---------------------------------------------------------------
* The reference arrives at 40 MHz with 2 ns 10-90 % edges (2.5 ns ramps)
* through 50 Ohm of pad and package. ref_clk runs 50 um to the TDC's tree root
* and the code register beside it, and 100 um to the logic (30 fF at
* 0.2 fF/um). The logic's clock pin is the
* root buffer of its clock tree, sky130_fd_sc_hd__clkbuf_16 from the kit's
* netlist (A: 7.4 fF in the kit's tt_025C_1v80 Liberty), driving 60 fF of tree.
.param vdd=1.8
.param tin=25n
.param ramp=2.5n
.param rsource=50
.csparam cs_vdd={vdd}

*---- Sources ------------------------------------------------------------------
Vdd VDD 0 {vdd}
Vsrc src 0 PULSE(0 {vdd} 1n {ramp} {ramp} {tin/2-ramp} {tin})
Rsrc src in {rsource}
Cin in 0 4f

*---- DUT ----------------------------------------------------------------------
Xdut in ref_clk VDD 0 refbuf
Croute ref_clk 0 30f

* TDC: a ring snapshot on the phases (ph0..ph3 high), a count on a and b
Xtdc ref_clk VDD VDD VDD VDD 0 0 0 0 VDD 0 VDD 0 VDD 0 0 VDD 0 VDD 0 VDD
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 VDD 0 tdc
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cq7 q7 0 20f
Cq8 q8 0 20f
Cq9 q9 0 20f
Cq10 q10 0 20f
Cq11 q11 0 20f
Cq12 q12 0 20f
Cq13 q13 0 20f
Cq14 q14 0 20f
Cq15 q15 0 20f
Cq16 q16 0 20f
Cq17 q17 0 20f
Cq18 q18 0 20f
Cq19 q19 0 20f

* code register: the code held at band 15, fine 511
Xcode ref_clk VDD VDD VDD VDD 0 VDD VDD VDD VDD VDD VDD VDD VDD VDD 0
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 VDD 0 codereg

* logic clock root
Xroot ref_clk 0 0 VDD VDD tree sky130_fd_sc_hd__clkbuf_16
Ctree tree 0 60f

*---- Measures -----------------------------------------------------------------
* One input edge a run, each from the operating point: the input rises, then
* (source altered) falls. 10-90 % rise and fall of ref_clk, the slower printed
* as edge_ps. For review: both edges, the delay from the input's mid-swing to
* ref_clk's on the rise, and the hysteresis from a 1 us triangle.
* Each measure starts from a sentinel of -1 and a figure that rests on one
* still at -1 is printed as failed, since a failed measure keeps its value.

*---- Control ------------------------------------------------------------------
.control
let vh = 0.5*cs_vdd
let v10 = 0.2*vh
let v90 = 1.8*vh
let vtop = 2*vh

* rising edge and delay
tran 10p 5.5n
let rise = -1
let in_mid = -1
let out_mid = -1
meas tran rise trig v(ref_clk) val=$&v10 rise=1 targ v(ref_clk) val=$&v90 rise=1
meas tran in_mid when v(in)=$&vh rise=1
meas tran out_mid when v(ref_clk)=$&vh rise=1
let first = vector(3)
let first[0] = rise
let first[1] = in_mid
let first[2] = out_mid
set first = ( $&first )

* falling edge
alter @Vsrc[pulse] = [ $&vtop 0 1n 2.5n 2.5n 10n 25n ]
tran 10p 5.5n
let fall = -1
meas tran fall trig v(ref_clk) val=$&v90 fall=1 targ v(ref_clk) val=$&v10 fall=1
let rise = $first[1]
let in_mid = $first[2]
let out_mid = $first[3]

if rise < 0 or fall < 0
  echo "edge_ps = failed"
else
  let rise_ps = 1e12*rise
  let fall_ps = 1e12*fall
  let edge_ps = 1e12*max(rise, fall)
  echo "edge_ps = $&edge_ps"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
end
if in_mid < 0 or out_mid < 0
  echo "delay_ps = failed"
else
  let delay_ps = 1e12*(out_mid - in_mid)
  echo "delay_ps = $&delay_ps"
end

* hysteresis on a slow triangle
set vh = "$&vh"
alter @Vsrc[pulse] = [ 0 $&vtop 0 1u 1u 1n 2.1u ]
tran 5n 2u
let up = -1
let down = -1
meas tran up find v(in) when v(ref_clk)=$vh rise=1
meas tran down find v(in) when v(ref_clk)=$vh fall=1
if up < 0 or down < 0
  echo "hyst_mv = failed"
else
  let hyst_mv = 1000*(up - down)
  echo "hyst_mv = $&hyst_mv"
end
quit
.endc
.end
