* prediv: divide-by-64 predivider of troughtrack's embedded TDC

* TSPC flop, q = not d at the rise of clk. q is the third stage's own node, so
* clock-to-q is two stacked stages. qn is its complement and the forward half
* of the keeper. The clear holds x low, y high and q low at either clock level,
* with no two devices fighting.
.subckt prediv_ff d clk rst rst_n q qn VDD VSS
XMPRX p0 rst VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ clear opens stage 1's pull-up; unit p, off the clock-to-q path
XMP1 p1 d   p0  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ d pull-up, unit p (sizing/tables/unit_cells.csv)
XMP2 x  clk p1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ clk gate in the stack, as MP1
XMN3 x  d   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ d pull-down, unit n (unit_cells.csv)
XMNRX x rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear holds x low: unit n
XMP4 y  clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge of y: T/2 to charge ~6 fF, so minimum
XMPRY y rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear holds y high (its discharge is blocked by x low)
XMN5 y  x   n2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ evaluate: stack of two at 2x unit n; wider loads y and the clock more than it speeds them (measured)
XMN6 n2 clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ evaluate clock foot, as MN5
XMP7 q  y   VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ stage-3 pull-up, 2x unit p: q drives ~15 fF of logic and wire
XMN8 q  clk n3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stage-3 clock device, 2x unit n: stack of two = one unit n; 1.68 was slower (y load) and 20 % more power
XMN9 n3 y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stage-3 data device, as MN8
XMNRQ q rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clear holds q low (y high keeps MP7 off): unit n
XMPQ qn q   VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ complement: unit inverter (keeper forward half, carry and B inputs)
XMNQ qn q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit n
XMPK q  qn  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper, l = 1: I/W 1/8 of l = 0.15 (sizing/tables/fet_vth.csv), so stage 3 overrides it
XMNK q  qn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ keeper pull-down: l = 1, I/W 1/4 of l = 0.15 (fet_vth.csv)
.ends prediv_ff

* Static gates of unit size (sizing/tables/unit_cells.csv: n 0.42, p 1.04)
.subckt prediv_inv a y VDD VSS
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ unit inverter p
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit inverter n
.ends prediv_inv

.subckt prediv_nand2 a b y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ parallel pull-ups, unit p each
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ as MPA
XMNA y a m   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of two: 2x unit n for unit pull-down strength
XMNB m b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as MNA
.ends prediv_nand2

.subckt prediv_nand3 a b c y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ parallel pull-ups, unit p each
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ as MPA
XMPC y c VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ as MPA
XMNA y a m1  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ stack of three: 3x unit n
XMNB m1 b m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ as MNA
XMNC m2 c VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ as MNA
.ends prediv_nand3

.subckt prediv_nor2 a b y VDD VSS
XMPA m a VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ stack of two: 2x unit p
XMPB y b m   VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ as MPA
XMNA y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ parallel pull-downs, unit n each
XMNB y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as MNA
.ends prediv_nor2

* a xnor c as an AOI22 of true and complement inputs. It has the rest of the
* cycle to settle, so unit devices keep the load on the counter bits least.
.subckt prediv_xnor a an c cn y VDD VSS
XMP1 m1 a  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ AOI22 pull-up, unit p
XMP2 m1 cn VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ as MP1
XMP3 y  an m1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ as MP1
XMP4 y  c  m1  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ as MP1
XMN1 y  a  m2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ AOI22 pull-down, unit n
XMN2 m2 cn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as MN1
XMN3 y  an m3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as MN1
XMN4 m3 c  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as MN1
.ends prediv_xnor

.subckt prediv clk0 clk4 rst_n a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 VDD VSS
* clock inputs: a 2x inverter on the tap, then a 4x driver
XMPI0 ckn0 clk0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ 2x inv_u: 3.7 fF on the tap (cin 1.84 fF, sizing/tables/cell_delay.csv); 1x made A 40 ps slower
XMNI0 ckn0 clk0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x unit n
Cw_ckn0 ckn0 VSS 2f                                              $ wire to the driver, 5 um (minimum 2 fF)
XMPB0 ck0 ckn0  VDD VDD sky130_fd_pr__pfet_01v8 w=4.16 l=0.15 ad=1.21 as=1.21 pd=8.90 ps=8.90 $ 4x inv_u: 6 flop clocks (~6 x 4.5 fF) + 6 fF wire = FO ~4.5 (cell_delay.csv); 6x bought no speed
XMNB0 ck0 ckn0  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 4x unit n
Cw_ck0 ck0 VSS 6f                                              $ clock spine over the 6 A flops, 30 um
XMPI4 ckn4 clk4 VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ as XMPI0: equal load on ph4
XMNI4 ckn4 clk4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMNI0
Cw_ckn4 ckn4 VSS 2f                                              $ wire to the driver, 5 um (minimum 2 fF)
XMPB4 ck4 ckn4  VDD VDD sky130_fd_pr__pfet_01v8 w=4.16 l=0.15 ad=1.21 as=1.21 pd=8.90 ps=8.90 $ as XMPB0, drives the 6 B flops
XMNB4 ck4 ckn4  VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMNB0
Cw_ck4 ck4 VSS 6f                                              $ clock spine over the 6 B flops, 30 um
* clear
XMPR rst rst_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74 $ 2x inv_u: 12 x (MPRX + MNRX + MNRQ) gates + 12 fF wire, ~40 fF: a reset edge, no speed needed
XMNR rst rst_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x unit n
Cw_rst rst VSS 12f                                             $ over both flop rows, 60 um
Cw_rstn rst_n VSS 12f                                          $ rst_n on to the 12 flops' MPRY, 60 um
* counter A, +1 at every rise of clk0. A flop's q is not d, so each flop takes
* the complement of its next state, d_k = a_k xnor (a_0 ... a_(k-1)).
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
* counter bits to the carry gates and to register B, 10 um each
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
* register B, A captured at every rise of clk4
XB0 an0 ck4 rst rst_n b0 bn0 VDD VSS prediv_ff
XB1 an1 ck4 rst rst_n b1 bn1 VDD VSS prediv_ff
XB2 an2 ck4 rst rst_n b2 bn2 VDD VSS prediv_ff
XB3 an3 ck4 rst rst_n b3 bn3 VDD VSS prediv_ff
XB4 an4 ck4 rst rst_n b4 bn4 VDD VSS prediv_ff
XB5 an5 ck4 rst rst_n b5 bn5 VDD VSS prediv_ff
.ends prediv
