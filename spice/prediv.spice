* prediv: divide-by-64 predivider of troughtrack's embedded TDC.
*
* Ports: clk0 clk4 rst_n a0..a5 b0..b5 VDD VSS
*   clk0 = ring tap P0 (ph0), clk4 = ring tap P4 (ph4)
*   a[5:0] counter A: +1 at every rise of clk0 (mod 64)
*   b[5:0] register B: A captured at every rise of clk4
*   rst_n  low clears A and B at once (asynchronous); after its release the
*          first rise of clk0 makes A = 1, so A counts the rises of ph0
*          since reset and B + 1 = A during the half cycle after ph0 rises.
*
* Design intent (architecture.md "Phase measurement", "Blocks"; R11). A counter
* whose bits join the sampled ring phases makes the count unambiguous with no
* gain calibration (D. M. Moore, "Circuits and Techniques for Cell-based
* Analog Design Automation in Advanced Processes", 2018, sec. 4.1, Fig. 4.4:
* predivider bits concatenated with the counter).
* - A must settle within 0.4 T of the rise of ph0 up to the DCO's top
*   (~1.5 GHz at ff_cold: 0.4 T = 267 ps; ~1.25 GHz at tt: 320 ps), so it is a
*   synchronous counter: every bit is a flop on one clock, and its settling is
*   one clock buffer plus one flop's clock-to-q, whatever the count. The
*   carry logic has the rest of the cycle (T minus clock-to-q and setup).
*   B must settle within T/2 of ph4 (before ph0 rises) and hold past the
*   next rise of ph4 by more than the samplers' spread: its clock-to-q
*   (~150 ps) gives both.
* - Flops: TSPC (true single-phase clock): one clock net, no complement
*   clock. The output is the third stage's node itself (q = not d), so
*   clock-to-q is two stacked stages, then a keeper makes q static. An
*   asynchronous clear works at either clock level (see prediv_ff).
* - Equal phase load: clk0 and clk4 each enter through one 2x-unit inverter
*   (XMPI/XMNI); spice/tdc.spice puts the same gates (tdc_dummy) on ph1-3 and
*   ph5-7, so every tap drives one sampler plus one such input.
* - Carries are two gate levels deep (NAND, then NOR or inverter), then an
*   AOI22 XNOR gives each flop the complement of its next state.
* - Measured first cut (ideal 8-phase taps through tap-like inverters, hand
*   run, not a signoff figure): last A bit settled 232 ps after ph0 at
*   1.25 GHz tt (0.29 T), 190 ps at 1.5 GHz ff_cold (0.28 T); 369 uW at
*   640 MHz tt. bench/tdc_sweep.py measures the block with the real DCO.
* - Wire loads: internal nets 0.2 fF/um of planned length, at least 2 fF;
*   the a/b outputs' run to the tdc is a top-level net (spice/troughtrack.spice).

* ---- TSPC flop with asynchronous clear: q = not d at the rise of clk -------
* Stage 1 (MP1, MP2, MN3): x = not d while clk is low, held while clk high.
* Stage 2 (MP4, MN5, MN6): y precharged while clk low; at the rise of clk it
*   falls if x is high, so y = d while clk is high.
* Stage 3 (MP7, MN8, MN9): q = not y while clk is high, held while clk low.
* The stage-3 node is the output itself: no output inverter in the path, so
* clock-to-q is two stacked stages. qn = not q (MPQ/MNQ) is both the
* complement the carry logic and register B use and the forward half of the
* keeper (MPK/MNK, weak) that holds q static while clk is low.
* Clear (rst high, rst_n low), at either clock level: x is held low (MNRX,
* with MPRX opening stage 1's pull-up), y high (MPRY) and q low (MNRQ), with
* no two devices fighting. On release y stays high until a rise of clk
* finds x high, so the flop leaves reset cleanly at either clock level.
.subckt prediv_ff d clk rst rst_n q qn VDD VSS
XMPRX p0 rst VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ clear opens stage 1's pull-up; unit p, off the clock-to-q path
XMP1 p1 d   p0  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ d pull-up, unit p (sizing/tables/unit_cells.csv)
XMP2 x  clk p1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ clk gate in the stack, as MP1
XMN3 x  d   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ d pull-down, unit n (unit_cells.csv)
XMNRX x rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ clear holds x low: unit n
XMP4 y  clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ precharge of y: T/2 to charge ~6 fF, so minimum
XMPRY y rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ clear holds y high (its discharge is blocked by x low)
XMN5 y  x   n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ evaluate: stack of two at 2x unit n; wider loads y and the clock more than it speeds them (measured)
XMN6 n2 clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ evaluate clock foot, as MN5
XMP7 q  y   VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ stage-3 pull-up, 2x unit p: q drives ~15 fF of logic and wire
XMN8 q  clk n3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stage-3 clock device, 2x unit n: stack of two = one unit n; 1.68 was slower (y load) and 20 % more power
XMN9 n3 y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stage-3 data device, as MN8
XMNRQ q rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ clear holds q low (y high keeps MP7 off): unit n
XMPQ qn q   VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ complement: unit inverter (keeper forward half, carry and B inputs)
XMNQ qn q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ unit n
XMPK q  qn  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    $ keeper, l = 1: I/W 1/8 of l = 0.15 (sizing/tables/fet_vth.csv), so stage 3 overrides it
XMNK q  qn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    $ keeper pull-down: l = 1, I/W 1/4 of l = 0.15 (fet_vth.csv)
.ends prediv_ff

* ---- static gates, unit sizes (unit_cells.csv: n 0.42, p 1.04) ------------
.subckt prediv_inv a y VDD VSS
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ unit inverter p
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ unit inverter n
.ends prediv_inv

.subckt prediv_nand2 a b y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ parallel pull-ups, unit p each
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ as MPA
XMNA y a m   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ stack of two: 2x unit n for unit pull-down strength
XMNB m b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ as MNA
.ends prediv_nand2

.subckt prediv_nand3 a b c y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ parallel pull-ups, unit p each
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ as MPA
XMPC y c VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ as MPA
XMNA y a m1  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ stack of three: 3x unit n
XMNB m1 b m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ as MNA
XMNC m2 c VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 $ as MNA
.ends prediv_nand3

.subckt prediv_nor2 a b y VDD VSS
XMPA m a VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ stack of two: 2x unit p
XMPB y b m   VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ as MPA
XMNA y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ parallel pull-downs, unit n each
XMNB y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as MNA
.ends prediv_nor2

* y = not (a and cn or an and c) = a xnor c, an AOI22 on true and complement
* inputs. It drives one flop input, off the critical path (it has the rest
* of the cycle), so unit devices: the least load on the counter bits.
.subckt prediv_xnor a an c cn y VDD VSS
XMP1 m1 a  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ AOI22 pull-up, unit p
XMP2 m1 cn VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ as MP1
XMP3 y  an m1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ as MP1
XMP4 y  c  m1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ as MP1
XMN1 y  a  m2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ AOI22 pull-down, unit n
XMN2 m2 cn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as MN1
XMN3 y  an m3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as MN1
XMN4 m3 c  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ as MN1
.ends prediv_xnor

.subckt prediv clk0 clk4 rst_n a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 VDD VSS
* ---- clock inputs: a 2x inverter on the tap, then a 4x driver --------------
XMPI0 ckn0 clk0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ 2x inv_u: 3.7 fF on the tap (cin 1.84 fF, sizing/tables/cell_delay.csv); 1x made A 40 ps slower
XMNI0 ckn0 clk0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2x unit n
Cw_ckn0 ckn0 VSS 2f                                              $ wire to the driver, 5 um (minimum 2 fF)
XMPB0 ck0 ckn0  VDD VDD sky130_fd_pr__pfet_01v8 w=4.16 l=0.15 $ 4x inv_u: 6 flop clocks (~6 x 4.5 fF) + 6 fF wire = FO ~4.5 (cell_delay.csv); 6x bought no speed
XMNB0 ck0 ckn0  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 $ 4x unit n
Cw_ck0 ck0 VSS 6f                                              $ clock spine over the 6 A flops, 30 um
XMPI4 ckn4 clk4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ as XMPI0: equal load on ph4
XMNI4 ckn4 clk4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ as XMNI0
Cw_ckn4 ckn4 VSS 2f                                              $ wire to the driver, 5 um (minimum 2 fF)
XMPB4 ck4 ckn4  VDD VDD sky130_fd_pr__pfet_01v8 w=4.16 l=0.15 $ as XMPB0, drives the 6 B flops
XMNB4 ck4 ckn4  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 $ as XMNB0
Cw_ck4 ck4 VSS 6f                                              $ clock spine over the 6 B flops, 30 um
* ---- clear: rst = not rst_n, to the 12 flops --------------------------------
XMPR rst rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 $ 2x inv_u: 12 x (MPRX + MNRX + MNRQ) gates + 12 fF wire, ~40 fF: a reset edge, no speed needed
XMNR rst rst_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ 2x unit n
Cw_rst rst VSS 12f                                             $ over both flop rows, 60 um
Cw_rstn rst_n VSS 12f                                          $ rst_n on to the 12 flops' MPRY, 60 um
* ---- counter A ---------------------------------------------------------------
* A flop's q is not d, so each flop takes the complement of its next state:
*   d_0 = a_0 (a toggle), d_k = a_k xnor c_k, c_k = a_0 a_1 ... a_(k-1).
* The carries are two gate levels: a NAND, then an inverter or a NOR.
XG01  a0 a1 c2n VDD VSS prediv_nand2                           $ c2n = not (a0 a1)
XI2   c2n c2 VDD VSS prediv_inv
XG012 a0 a1 a2 c3n VDD VSS prediv_nand3                        $ c3n = not (a0 a1 a2)
XI3   c3n c3 VDD VSS prediv_inv
XG23  a2 a3 c23n VDD VSS prediv_nand2
XC4   c2n c23n c4 VDD VSS prediv_nor2                          $ c4 = a0 a1 a2 a3
XI4   c4 c4n VDD VSS prediv_inv
XG34  a3 a4 c34n VDD VSS prediv_nand2
XC5   c3n c34n c5 VDD VSS prediv_nor2                          $ c5 = a0 a1 a2 a3 a4
XI5   c5 c5n VDD VSS prediv_inv
XX1 a1 an1 a0 an0 d1 VDD VSS prediv_xnor                       $ carry into bit 1 is a0
XX2 a2 an2 c2 c2n d2 VDD VSS prediv_xnor
XX3 a3 an3 c3 c3n d3 VDD VSS prediv_xnor
XX4 a4 an4 c4 c4n d4 VDD VSS prediv_xnor
XX5 a5 an5 c5 c5n d5 VDD VSS prediv_xnor
Cw_d1 d1 VSS 2f                                                $ next-state and carry nets: local, 2 fF floor each
Cw_d2 d2 VSS 2f
Cw_d3 d3 VSS 2f
Cw_d4 d4 VSS 2f
Cw_d5 d5 VSS 2f
Cw_c2n c2n VSS 2f
Cw_c3n c3n VSS 2f
Cw_c23n c23n VSS 2f
Cw_c34n c34n VSS 2f
Cw_c2 c2 VSS 2f
Cw_c3 c3 VSS 2f
Cw_c4 c4 VSS 2f
Cw_c5 c5 VSS 2f
Cw_c4n c4n VSS 2f
Cw_c5n c5n VSS 2f
XA0 a0 ck0 rst rst_n a0 an0 VDD VSS prediv_ff                  $ toggle: d = its own q
XA1 d1 ck0 rst rst_n a1 an1 VDD VSS prediv_ff
XA2 d2 ck0 rst rst_n a2 an2 VDD VSS prediv_ff
XA3 d3 ck0 rst rst_n a3 an3 VDD VSS prediv_ff
XA4 d4 ck0 rst rst_n a4 an4 VDD VSS prediv_ff
XA5 d5 ck0 rst rst_n a5 an5 VDD VSS prediv_ff
* a_k also runs inside the block, to the carry gates: 10 um; an_k to its B flop
Cw_a0 a0 VSS 2f
Cw_a1 a1 VSS 2f
Cw_a2 a2 VSS 2f
Cw_a3 a3 VSS 2f
Cw_a4 a4 VSS 2f
Cw_a5 a5 VSS 2f
Cw_an0 an0 VSS 2f
Cw_an1 an1 VSS 2f
Cw_an2 an2 VSS 2f
Cw_an3 an3 VSS 2f
Cw_an4 an4 VSS 2f
Cw_an5 an5 VSS 2f
* ---- register B: b_k = a_k at the rise of clk4 (d = an_k, q = not d) --------
XB0 an0 ck4 rst rst_n b0 bn0 VDD VSS prediv_ff
XB1 an1 ck4 rst rst_n b1 bn1 VDD VSS prediv_ff
XB2 an2 ck4 rst rst_n b2 bn2 VDD VSS prediv_ff
XB3 an3 ck4 rst rst_n b3 bn3 VDD VSS prediv_ff
XB4 an4 ck4 rst rst_n b4 bn4 VDD VSS prediv_ff
XB5 an5 ck4 rst rst_n b5 bn5 VDD VSS prediv_ff
.ends prediv
