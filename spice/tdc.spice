* tdc: embedded TDC of troughtrack. 20 TSPC samplers on one ref tree.
*
* Ports: ref ph0..ph7 a0..a5 b0..b5 q0..q19 VDD VSS
*   q[7:0]   = ph[7:0] sampled at the rise of ref (ph[k] rises k*T/8 after ph0)
*   q[13:8]  = a[5:0]  (counter A of prediv, changes just after ph0 rises)
*   q[19:14] = b[5:0]  (register B of prediv, changes just after ph4 rises)
* The logic decodes theta, count = theta < 4 ? B + 1 : A, Phi = 8*count + theta
* (architecture.md "Phase measurement") and captures q on the falling edge of
* ref (R8); q is static from its settling until the next rise of ref.
*
* Design intent
* - Sampler: true single-phase-clock (TSPC) positive-edge flop, the 9-device
*   Yuan-Svensson form, then an output inverter with a weak keeper that makes
*   the output node static, so q holds for the 12.5 ns the logic waits and
*   across ref low. An embedded TDC samples the ring's own phases, so its
*   step is T/8 and tracks the corner with no gain calibration (D. M. Moore,
*   "Circuits and Techniques for Cell-based Analog Design Automation in
*   Advanced Processes", 2018, sec. 4.1 and 5.1).
* - ref tree: no buffers. The refbuf drives the 20 sampler clocks directly
*   through a balanced wire tree (architecture.md, refbuf row), so the
*   samplers see the ref edge itself: no insertion delay shifts theta against
*   the ref port, and the skew is the tree's wire skew (the schematic has no
*   wire resistance, so none is simulated here). Load on ref, measured by
*   charge at tt (hand run): 90 fF, of which 26 fF is the tree's wire.
* - Equal phase load: ph0 and ph4 also drive prediv's clock input stage, a
*   2x unit inverter (spice/prediv.spice, XMPI0/XMNI0); each of ph1-3 and
*   ph5-7 drives the same gates here (tdc_dummy), so every tap sees one
*   sampler plus one such input: 5.1 fF a phase, by charge at tt (hand run).
* - Wire loads: the tree (this block's own routing) is here; the ph taps, the
*   a/b bits and the q outputs to the logic are top-level nets whose wire
*   loads spice/troughtrack.spice carries.

* ---- sampler: TSPC flop, d sampled at the rise of clk, q = d -------------
* Stage 1 (MP1, MP2, MN3): x = not d while clk is low; holds while clk high.
* Stage 2 (MP4, MN5, MN6): y precharged high while clk low; at the rise of
*   clk y falls if x is high, so y = d while clk is high.
* Stage 3 (MP7, MN8, MN9): qb = not y while clk is high; held while clk low.
* Output (MP10, MN11) with keeper (MPK, MNK): q = d, static.
.subckt tdc_smp d clk q VDD VSS
XMP1 p1 d   VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ d pull-up, unit p of sizing/tables/unit_cells.csv: d load = a unit inverter's input
XMP2 x  clk p1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ clk gate in the stack, same width as MP1
XMN3 x  d   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ d pull-down, unit n of unit_cells.csv
XMP4 y  clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ precharge of y: a whole ref-low phase to do it, so minimum
XMN5 y  x   n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ evaluate: 2x unit n, the stack of two discharges y in about a unit delay
XMN6 n2 clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ evaluate clock foot, as MN5
XMP7 qb y   VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ stage-3 pull-up, unit p
XMN8 qb clk n3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stage-3 clock device, 2x unit n: stack of two equals MP7
XMN9 n3 y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stage-3 data device, as MN8
XMP10 q qb  VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ output 2x inv_u: 20 fF wire + logic flop = FO ~6 (cell_delay.csv), 12.5 ns to settle in
XMN11 q qb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ output pull-down, 2x unit n
XMPK qb q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    $ keeper: l = 1, I/W 1/8 of l = 0.15 (sizing/tables/fet_vth.csv), so stage 3 overrides it
XMNK qb q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    $ keeper pull-down: l = 1, I/W 1/4 of l = 0.15 (fet_vth.csv)
.ends tdc_smp

* ---- dummy of prediv's clock input stage (equal load on every phase) -----
* The gates of a 2x-unit inverter as MOS capacitors: the same channel charge
* as prediv's input stage (XMPI0/XMNI0) in either state of the tap, without
* its switching power.
.subckt tdc_dummy d VDD VSS
XMPD VDD d VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ = prediv XMPI0, 2x unit p of unit_cells.csv
XMND VSS d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ = prediv XMNI0, 2x unit n
.ends tdc_dummy

.subckt tdc ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 VDD VSS
* phase samplers, placed along the ring beside their taps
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
* dummies: ph0 and ph4 drive prediv's clock input, the other phases one of these
Xd1 ph1 VDD VSS tdc_dummy
Xd2 ph2 VDD VSS tdc_dummy
Xd3 ph3 VDD VSS tdc_dummy
Xd5 ph5 VDD VSS tdc_dummy
Xd6 ph6 VDD VSS tdc_dummy
Xd7 ph7 VDD VSS tdc_dummy
* ref tree wire: an H-tree over two rows of ten samplers at 4 um pitch,
* 2 x 40 um rows + 10 um trunk + 20 x 2 um stubs = 130 um planned, 0.2 fF/um
Cwref ref VSS 26f
.ends tdc
