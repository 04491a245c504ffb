* quad: quadrature Johnson divide-by-4 of troughtrack, with its output buffers.
*
* clk (DCO tap ph0, 320-640 MHz) -> i (CLK_I, 0 deg) and q (CLK_Q, 90 deg) at
* clk/4, each driving 0.5 pF of fabric clock (the 0.5 pF is in the bench).
*
* Johnson pair on the rise of clk:  q1' = !q2 & (en_s | q1),  q2' = q1.
* i = q1 buffered, q = q2 buffered: q follows i by exactly one clk period, 90 deg
* of the output, whatever the clk duty cycle, since every output edge is
* launched by a rising clk edge. With en_s low the pair finishes the pulse it
* has begun and rests at 00: outputs low, no runt pulse; raising en_s starts a
* whole pulse. en (active high, from the logic) passes two flops on clk first.
* There is no reset: a pair that powers up in another state finishes that one
* whole pulse within three clk periods and rests, if en is low.
*
* Matching, the reasons for the structure:
* - both flops are one cell (quad_ff) and drive identical loads on the timing
*   path: slave node s1 -> output inverter (3 units) -> buffer A (11) -> B (44).
*   The logic hangs on s2, the latch's own inverter, off that path.
* - duty cycle: an output edge passes the master inverter, the slave gate, the
*   output inverter and buffers A and B: four inverting stages, so each edge
*   has two pull-ups and two pull-downs in its path and a P/N skew (sf, fs)
*   largely cancels between them. The slave gate is 4x minimum in both devices
*   so that s1 rises (a high through the gate) about as fast as it falls; at
*   2x the falling output lagged by 36 ps at tt (docs/failures.md).
* - the stages taper by ~4 (sizing/tables/cell_delay.csv: inv_u FO4 77 ps at
*   tt, 105 ps at ss_hot) so consecutive stages have like delays, which that
*   cancellation needs.
* Unit: inv_u of sizing/tables/unit_cells.csv, nfet 0.42/0.15 with pfet
* 1.04/0.15 (P/N 2.48, equal tpLH/tpHL at FO4, tt); m counts units.
* Wire loads: routed nets between the cells below carry 0.2 fF/um of planned
* length (at least 2 fF); nets inside quad_ff are cell-local (abutted, no route).
* Multi-unit devices carry m=N mult=N: the kit scales a device's mismatch by
* mult, so m alone would give a bank one minimum device's mismatch.
*
* Measured (bench/quad_mc.sp, schematic, 640 MHz in, 0.5 pF a side, 30 fixed-
* seed mismatch samples, mean +-3 sigma): duty 49.2-50.9 %, I/Q spacing
* 89.0-91.1 deg, slowest edge 133-197 ps over tt, ss_hot, ff_cold, sf_cold,
* fs_cold; 0.82 mW at tt. Input load on the DCO tap: 3 inv_u, ~5.6 fF.
*
* Ports: clk (DCO tap), en (active high), i (CLK_I), q (CLK_Q), VDD, VSS.
.subckt quad clk en i q VDD VSS
* ---- clock split: ckb then ckp, both shared by the four flops ----
XCK1P ckb clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=3 mult=3 $ 3 inv_u: 5.6 fF on the DCO tap (sizing/tables/cell_load.csv); FO ~4 into ckb
XCK1N ckb clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 mult=3 $ pull-down of the same 3 units
XCK2P ckp ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=4 mult=4 $ 4 inv_u: ckp follows ckb by ~50 ps at tt (FO ~4, sizing/tables/cell_delay.csv)
XCK2N ckp ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 $ pull-down of the same 4 units
Cw_clk clk VSS 2f   $ wire: tap pin to CK1, 5 um planned (minimum 2 fF)
Cw_ckb ckb VSS 8f   $ wire: clock spine along the four flops, 40 um planned
Cw_ckp ckp VSS 8f   $ wire: clock spine along the four flops, 40 um planned
* ---- en synchroniser: two flops on clk ----
XS1 en  sq1 en1  ckp ckb VDD VSS quad_ff mo=1 $ first flop; its buffered output is unused (1 unit)
XS2 en1 sq2 en_s ckp ckb VDD VSS quad_ff mo=1 $ second flop: en_s, settled a clk period before it is used
Cw_en1 en1 VSS 2f   $ wire, 10 um planned (minimum 2 fF)
Cw_ens en_s VSS 2f  $ wire, 10 um planned (minimum 2 fF)
* ---- Johnson pair ----
XF1 d1 o1 l1 ckp ckb VDD VSS quad_ff mo=3 $ flop 1: CLK_I side; l1 = q1 for the logic
XF2 l1 o2 l2 ckp ckb VDD VSS quad_ff mo=3 $ flop 2: CLK_Q side, same cell, same load; d2 = q1
* next state: d1 = NOR(q2, NOR(en_s, q1)) = !q2 & (en_s | q1); d2 = q1
XNA1 na  en_s nap VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=2 mult=2 $ NOR2 pull-up stack: 2 units in series = 1 unit of drive
XNA2 nap l1  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=2 mult=2 $ second series pfet
XNA3 na  en_s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       $ parallel pull-down, 1 unit
XNA4 na  l1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       $ parallel pull-down, 1 unit
XNB1 d1  l2 nbp VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=2 mult=2 $ NOR2 pull-up stack, as NA
XNB2 nbp na  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=2 mult=2 $ second series pfet
XNB3 d1  l2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       $ parallel pull-down, 1 unit
XNB4 d1  na  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15       $ parallel pull-down, 1 unit
Cw_l1 l1 VSS 4f    $ wire: to NA and on to flop 2's input, 20 um planned
Cw_l2 l2 VSS 2f    $ wire, 10 um planned (minimum 2 fF)
Cw_na  na  VSS 2f   $ wire, 5 um planned (minimum 2 fF)
Cw_d1  d1  VSS 2f   $ wire, 10 um planned (minimum 2 fF)
* ---- output buffers: identical chains, taper ~4 into 0.5 pF ----
XBI o1 i VDD VSS quad_obuf  $ CLK_I
XBQ o2 q VDD VSS quad_obuf  $ CLK_Q
Cw_o1 o1 VSS 3f     $ wire: flop to buffer A, 15 um planned
Cw_o2 o2 VSS 3f     $ wire: flop to buffer A, 15 um planned
Cw_i  i  VSS 4f     $ wire: buffer B to the CLK_I pin, 20 um planned
Cw_q  q  VSS 4f     $ wire: buffer B to the CLK_Q pin, 20 um planned
.ends quad

* Static master-slave flop, rising edge, transmission-gate inputs, clocked-
* inverter keepers (no contention when a gate opens). d -> m1 -> m2 (master,
* open while clk is low); m2 -> s1 -> s2 (slave, open while clk is high).
* qo = !s1 through an output inverter of mo units (timing path, to the
* buffers); ql = s2, the latch's inverter, for the logic.
.subckt quad_ff d qo ql ckp ckb VDD VSS mo=3
XTM1 m1 ckb d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  $ master gate, nfet; minimum: it drives only m1
XTM2 m1 ckp d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ master gate, pfet; minimum
XM1P m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=2 mult=2 $ master inverter, 2 inv_u: drives s1 through the slave gate
XM1N m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 $ pull-down of the same 2 units
XKM1 km1 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ master keeper (clocked inverter, on while clk high): minimum
XKM2 m1 ckb km1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper clock switch
XKM3 m1 ckp km2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ keeper clock switch
XKM4 km2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ keeper data device
XTS1 s1 ckp m2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15  $ slave gate, nfet: 4x, s1 carries the output inverter (mo units)
XTS2 s1 ckb m2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15  $ slave gate, pfet: 4x, so s1 rises (passing a high) about as fast as it falls
XS1P ql s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15  $ slave inverter, 1 inv_u: s2 = ql, feeds the keeper and the logic
XS1N ql s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  $ pull-down of the same unit
XKS1 ks1 ql VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ slave keeper (on while clk low): minimum
XKS2 s1 ckp ks1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ keeper clock switch
XKS3 s1 ckb ks2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ keeper clock switch
XKS4 ks2 ql VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ keeper data device
XOP qo s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m={mo} mult={mo} $ output inverter, mo inv_u (3 for the pair: FO ~4 into buffer A)
XON qo s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={mo} mult={mo} $ pull-down of the same units
.ends quad_ff

* Output buffer: two inverters, 11 then 44 inv_u, into 0.5 pF (FO ~6 at the
* load, edge ~150 ps at tt, ~200 ps at ss_hot by sizing/tables/cell_delay.csv).
.subckt quad_obuf a y VDD VSS
XAP b a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=11 mult=11 $ buffer A: 11 inv_u, FO4 into B (sizing/tables/cell_delay.csv)
XAN b a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=11 mult=11 $ pull-down of the same units
XBP y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=44 mult=44 $ buffer B: 44 inv_u, FO ~6 into 0.5 pF
XBN y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=44 mult=44 $ pull-down of the same units
Cw_b b VSS 3f $ wire: A to B, 15 um planned
.ends quad_obuf
