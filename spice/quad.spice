* quad: Johnson divide-by-4 with output buffers
*
* q1' = !q2 & (en_s | q1), q2' = q1; i = q1 and q = q2, buffered into 0.5 pF.
* Every output edge is launched by a rising clk edge, so q follows i by
* exactly one clk period whatever the clk duty cycle. With en_s low the pair
* finishes the pulse it has begun and rests at 00; en (active high) passes two
* flops on clk first. rst_n low clears all four flops to 0, asynchronously:
* the flops power up in any state, and without the clear a pair woken in 10
* or 11 sends a pulse out before the first enable.
* Both flops of the pair are one cell with identical loads on the timing path
* (slave s1, output inverter, buffers A and B); the logic hangs on the latch's
* own inverter, off that path. Each output edge passes four inverting stages,
* two pull-ups and two pull-downs, so a P/N skew largely cancels in the duty
* cycle, and the stages taper by ~4 so that their delays are alike
* (sizing/tables/cell_delay.csv).
* Unit inv_u (sizing/tables/unit_cells.csv): nfet 0.42/0.15, pfet 1.04/0.15.
* Multi-unit devices carry m=N mult=N, since the kit scales mismatch by mult.
* Junction geometry: ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
* The block is drawn (layout/quad.py), so this schematic carries no wire
* loads: the benches simulate Magic's extraction of the drawing.
.subckt quad clk en rst_n i q VDD VSS

* clock split, ckb then ckp, shared by the four flops
XCK1P ckb clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=3 mult=3 $ 3 units: 5.6 fF on the DCO tap
XCK1N ckb clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 mult=3
XCK2P ckp ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6 mult=6 $ 6 units for the drawn spines (37 fF each), so ckp follows ckb closely
XCK2N ckp ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6 mult=6

* clear: rst for the slave gates; rst_n goes to the master gates directly
XRSP rst rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2
XRSN rst rst_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2

* en synchroniser
XS1 en  sq1 en1  ckp ckb rst_n rst VDD VSS quad_ff mo=1 $ first flop; its buffered output is unused
XS2 en1 sq2 en_s ckp ckb rst_n rst VDD VSS quad_ff mo=1 $ en_s, settled a clk period before it is used

* Johnson pair
XF1 d1 o1 l1 ckp ckb rst_n rst VDD VSS quad_ff mo=3 $ CLK_I side; l1 = q1 for the logic
XF2 l1 o2 l2 ckp ckb rst_n rst VDD VSS quad_ff mo=3 $ CLK_Q side, same cell and load; d2 = q1

* next state, d1 = NOR(q2, NOR(en_s, q1))
XNA1 na  en_s nap VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2 $ series pull-up, 2 units each for 1 unit of drive
XNA2 nap l1  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2
XNA3 na  en_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNA4 na  l1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1 d1  l2 nbp VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2
XNB2 nbp na  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2
XNB3 d1  l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB4 d1  na  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers
XBI o1 i VDD VSS quad_obuf $ CLK_I
XBQ o2 q VDD VSS quad_obuf $ CLK_Q
.ends quad

* Static master-slave flop, rising edge, with a clear
* d -> m1 (master gate, open while clk is low) -> m2 = NAND(m1, rst_n) ->
* s1 (slave gate, open while clk is high); ql = NOR(s1, rst) = q for the
* logic, qo = !s1 through an output inverter of mo units. Keepers are clocked
* inverters, so no gate fights one as it opens. With rst_n low, m2 and s1 are
* forced high in either clock phase, so q = 0, and qo is held low.
.subckt quad_ff d qo ql ckp ckb rst_n rst VDD VSS mo=3
XTM1 m1 ckb d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master gate; minimum, it drives only m1
XTM2 m1 ckp d VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x: m1 follows the cross-connect's slow rise before the clock closes the gate (ss, -40 C)
XM1P m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2 $ master NAND, 2 units: drives s1 through the slave gate at the clock edge
XM1R m2 rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ clear pull-up; minimum, off in use, so it adds little to m2
XM1N m2 m1 mx VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 mult=2  $ series pair at twice the width: 2 units of pull-down
XM1Q mx rst_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=2 mult=2
XKM1 km1 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, on while clk is high; minimum
XKM2 m1 ckb km1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM3 m1 ckp km2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM4 km2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTS1 s1 ckp m2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ slave gate, 4x: s1 carries the output inverter
XTS2 s1 ckb m2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62 $ 4x, so s1 rises about as fast as it falls (2x: 36 ps of duty error at tt)
XS1P ql s1 sy VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2 $ slave NOR: series pair at twice the width, 1 unit of pull-up
XS1R sy rst VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2
XS1N ql s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ 2 units: ql drives the drawn cross-connect, 29 fF across the block
XS1Q ql rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds ql low, and through the keeper s1 high, while clk is low
XKS1 ks1 ql VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, on while clk is low; minimum
XKS2 s1 ckp ks1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS3 s1 ckb ks2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS4 ks2 ql VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOP qo s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m={mo} mult={mo} $ output inverter, FO ~4 into buffer A for mo = 3
XON qo s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={mo} mult={mo}
XOC qo rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output clamp: in the supply ramp s1 rises behind VDD, and without it the buffers passed a pulse while the clear was on (ff, 125 C, 1.71 V)
.ends quad_ff

* Output buffer: 11 then 44 units into 0.5 pF
.subckt quad_obuf a y VDD VSS
XAP b a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=11 mult=11 $ buffer A, FO ~4 into B
XAN b a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=11 mult=11
XBP y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=44 mult=44 $ buffer B, FO ~6 into 0.5 pF
XBN y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=44 mult=44
.ends quad_obuf
