* tdc: embedded TDC of troughtrack

* TSPC sampler, q = d at the rise of clk. The stage-3 node keeps a weak keeper
* so that q stays static through the half reference period the logic waits.
.subckt tdc_smp d clk q VDD VSS
XMP1 p1 d   VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ d pull-up, unit p of sizing/tables/unit_cells.csv: d load = a unit inverter's input
XMP2 x  clk p1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ clk gate in the stack, same width as MP1
XMN3 x  d   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ d pull-down, unit n of unit_cells.csv
XMP4 y  clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge of y: a whole ref-low phase to do it, so minimum
XMN5 y  x   n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ evaluate: 2x unit n, the stack of two discharges y in about a unit delay
XMN6 n2 clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ evaluate clock foot, as MN5
XMP7 qb y   VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ stage-3 pull-up, unit p
XMN8 qb clk n3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stage-3 clock device, 2x unit n: stack of two equals MP7
XMN9 n3 y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stage-3 data device, as MN8
XMP10 q qb  VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ output 2x inv_u: 20 fF wire + logic flop = FO ~6 (cell_delay.csv), 12.5 ns to settle in
XMN11 q qb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ output pull-down, 2x unit n
XMPK qb q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper: l = 1, I/W 1/8 of l = 0.15 (sizing/tables/fet_vth.csv), so stage 3 overrides it
XMNK qb q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper pull-down: l = 1, I/W 1/4 of l = 0.15 (fet_vth.csv)
.ends tdc_smp

* Gates of prediv's clock input stage, without its switching power
.subckt tdc_dummy d VDD VSS
XMPD VDD d VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ = prediv XMPI0, 2x unit p of unit_cells.csv
XMND VSS d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ = prediv XMNI0, 2x unit n
.ends tdc_dummy

.subckt tdc ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 VDD VSS
* phase samplers, beside their taps
Xs0  ph0 ref q0  VDD VSS tdc_smp
Xs1  ph1 ref q1  VDD VSS tdc_smp
Xs2  ph2 ref q2  VDD VSS tdc_smp
Xs3  ph3 ref q3  VDD VSS tdc_smp
Xs4  ph4 ref q4  VDD VSS tdc_smp
Xs5  ph5 ref q5  VDD VSS tdc_smp
Xs6  ph6 ref q6  VDD VSS tdc_smp
Xs7  ph7 ref q7  VDD VSS tdc_smp
* counter A samplers, beside prediv
Xs8  a0  ref q8  VDD VSS tdc_smp
Xs9  a1  ref q9  VDD VSS tdc_smp
Xs10 a2  ref q10 VDD VSS tdc_smp
Xs11 a3  ref q11 VDD VSS tdc_smp
Xs12 a4  ref q12 VDD VSS tdc_smp
Xs13 a5  ref q13 VDD VSS tdc_smp
* register B samplers, beside prediv
Xs14 b0  ref q14 VDD VSS tdc_smp
Xs15 b1  ref q15 VDD VSS tdc_smp
Xs16 b2  ref q16 VDD VSS tdc_smp
Xs17 b3  ref q17 VDD VSS tdc_smp
Xs18 b4  ref q18 VDD VSS tdc_smp
Xs19 b5  ref q19 VDD VSS tdc_smp
* ph0 and ph4 also clock prediv; the other taps get the same load here
Xd1 ph1 VDD VSS tdc_dummy
Xd2 ph2 VDD VSS tdc_dummy
Xd3 ph3 VDD VSS tdc_dummy
Xd5 ph5 VDD VSS tdc_dummy
Xd6 ph6 VDD VSS tdc_dummy
Xd7 ph7 VDD VSS tdc_dummy
* ref tree: no buffers, so the samplers see refbuf's own edge. An H-tree over
* two rows of ten samplers: 2 x 40 um rows, 10 um trunk, 20 x 2 um stubs
Cwref ref VSS 26f $ 130 um planned
.ends tdc
