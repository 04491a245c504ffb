* dco: ring DCO of troughtrack. Four pseudo-differential stages, sky130_fd_pr devices.
*
* Ports: en band0..band4 fine0..fine9 ph0..ph7 VDD VSS (bit 0 first). Inputs are
* logic levels (0 / VDD), active high. en high runs the ring. en low turns every
* ring driver off and the reset devices hold the stop state a0 a2 b1 b3 low,
* b0 b2 a1 a3 high (the always-on cross-coupled pairs agree with it). This state
* is consistent everywhere but at the twist, so en rising launches one edge
* there, and the ring starts in its fundamental differential mode.
*
* Ring nodes a0..a3, b0..b3: a(k+1) = not a(k), b(k+1) = not b(k), and the twist
* a0 = not b3, b0 = not a3. The edge runs a0 a1 a2 a3 b0 b1 b2 b3, T/8 a node.
* Each node drives one identical tap inverter. Tap outputs and their rising times:
*   ph0 = not b0 (0)     ph1 = not a1 (T/8)   ph2 = not b2 (2T/8)  ph3 = not a3 (3T/8)
*   ph4 = not a0 (4T/8)  ph5 = not b1 (5T/8)  ph6 = not a2 (6T/8)  ph7 = not b3 (7T/8)
* so ph[k] rises k*T/8 after ph[0], and ph[k+4] is the complement of ph[k].
*
* What sets f: f = 1/(8 td), td ~ C_node*VDD/(2 I_on). Every unit loads every
* node whether it is enabled or not, so each enabled unit adds a near-constant
* number of Hz. A half-stage has 8 always-on tristate units (enabled by en), a
* binary coarse bank (band bit k = 2^k units) and the fine bits 5..9. Full-swing
* tristate stages, no current starving, so the delay tracks the supply as logic
* does. The cross-coupled pair of each stage is an always-on inverter pair plus
* tristate pairs enabled with band bits 3 and 4 (1 and 3 units); together they
* are 9-18 % of the enabled drive at every band (DC current at VDD/2, tt).
* They must grow with the band: with the always-on pair alone (4 % of the
* drive at band 31) the a/b sides realigned over 20 cycles after every code
* step, and the ring fell into the common-mode latch at band 31, fine 1023
* (docs/failures.md).
*
* Code map, tt (bench/dco_tune.py through `signoff sim ... dco_tune --corner tt`,
* 2026-12-20; ss_hot and ff_cold in the datasheet rows):
*   band b, fine 0: 199 MHz + 21..26 MHz * b (199 MHz at band 0, ~930 MHz at 31);
*   fine 1023 adds 119 MHz at band 0 and 157 MHz at band 31 (LSB 0.116 and
*   0.154 MHz: the fine unit's worth grows with frequency); 640 MHz at band 15,
*   fine ~480, LSB there 0.16 MHz.
*   fine: one fine unit on one node = 4 LSB; on all eight = 32 LSB (bit 5).
* Fine bits 5..9 are replicated identical units (2^(k-5) a node), so their
* ratios are exact at every corner. Fine bits 2..4 are the same unit on 1, 2
* and 4 nodes, one unit a node at most: the architecture's one-stage bank put up
* to four units on a node, whose worth then moved with the band by about 2 LSB
* against the all-node bits. Bits 0 and 1 are the unit with one current device
* and longer data/enable devices, trimmed by measurement (beside them); bit 0
* is +1 LSB at band 0 and about -2 LSB at band 31 (docs/failures.md).
*
* Node capacitance: charge a cycle / VDD / 8 at the 640 MHz code is 256-270 fF
* (dco_tune node_cap_ff, all corners; it includes each tap's 18 fF output load
* and crowbar charge), so the ring node itself is about 220 fF: 38 tri units
* x ~3.3 fF (sizing/tables/cell_load.csv) ~ 125 fF, fine bits 5..9 (31 minimum
* data devices) ~ 33 fF, cross-coupled pairs ~ 12 fF, wire 10 fF, tap input
* 5.5 fF, reset 1.5 fF. Over the 190 fF and 20 fF (fine) budgets: exact fine
* ratios need 31 replicated data devices a node. Power at the 640 MHz code,
* tt: 4.4 mW (budget 4.8 mW).
*
* Multipliers: each size is on the kit device line (m={n}); an `m` on the
* instance of an own subcircuit is not applied reliably by ngspice 45 here
* (docs/failures.md), so units are counted with the parameter n.

* ---------------------------------------------------------------- coarse unit
* n units of tri_u in parallel: data devices at the output, enables at the rails.
.subckt dco_tri in out e eb VDD VSS n=1
XMP2 pe  eb  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m={n}  $ enable at VDD; tri_u, sizing/tables/unit_cells.csv
XMP1 out in  pe  VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.27 ad=0.30 as=0.30 pd=2.66 ps=2.66 m={n}  $ data; w: P/N 2.48 of tri_u (unit_cells.csv); l 0.27 (2x min less flicker) sets the band step
XMN1 out in  ne  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.27 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}  $ data; w minimum (tri_u); l as the pfet
XMN2 ne  e   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}  $ enable at VSS; tri_u
.ends dco_tri

* ------------------------------------------------------------------ fine unit
* n side only: a and b sides both carry it, so both transitions of a stage
* speed up alike and the phases stay evenly spaced. Data device at the output,
* minimum enable next to it, the long current devices at VSS (gate at VDD,
* ungated). An off unit puts only the data drain and data gate on the ring.
* Its worth is set by the long devices and the charge their channel takes each
* cycle through data and enable; nl = long devices in parallel, ld and le =
* data and enable lengths (longer for bits 0 and 1 only).
.subckt dco_fu in out e VDD VSS n=1 nl=2 ld=0.15 le=0.15 lcur=7.2
XMND out in x   VSS sky130_fd_pr__nfet_01v8 w=0.42 l={ld} ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}  $ data: minimum (fine_unit.csv data device)
XMNE x   e  y   VSS sky130_fd_pr__nfet_01v8 w=0.42 l={le} ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}  $ enable: minimum
XMNL y   VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lcur} ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n*nl}  $ current: 2 x 0.42/7.2 (fine_unit.csv L=8 row, weight_n 0.063 each) sets 4 LSB a node, measured
.ends dco_fu

* ------------------------------------------------------------------ half-stage
* in -> out, plus the tap inverter out -> ph. en/enb and e*/f* are gated enables.
.subckt dco_half in out ph en enb e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b
+ f5 f6 f7 f8 f9 VDD VSS
XA  in out en enb VDD VSS dco_tri n=8     $ always-on: 8 units set the lowest band (199 MHz tt) so ff_cold starts near 260 MHz (ring.csv: ff_cold 1.345 x tt)
XC0 in out e0 e0b VDD VSS dco_tri n=1     $ band bit 0
XC1 in out e1 e1b VDD VSS dco_tri n=2     $ band bit 1
XC2 in out e2 e2b VDD VSS dco_tri n=4     $ band bit 2
XC3 in out e3 e3b VDD VSS dco_tri n=8     $ band bit 3
XC4 in out e4 e4b VDD VSS dco_tri n=16    $ band bit 4
XF5 in out f5 VDD VSS dco_fu n=1          $ fine bit 5 = 32 LSB
XF6 in out f6 VDD VSS dco_fu n=2          $ fine bit 6, 2 units
XF7 in out f7 VDD VSS dco_fu n=4          $ fine bit 7
XF8 in out f8 VDD VSS dco_fu n=8          $ fine bit 8
XF9 in out f9 VDD VSS dco_fu n=16         $ fine bit 9
CW  out VSS 10f                           $ ring node wire, abutted stages
XTP ph out VDD VDD sky130_fd_pr__pfet_01v8 w=3.12 l=0.15 ad=0.90 as=0.90 pd=6.82 ps=6.82  $ tap = 3 x inv_u (unit_cells.csv): 20-80 % edge 65 ps at band 31 tt into 15 fF + 3 fF (4 x: 71 ps into 25 fF, input-slope bound)
XTN ph out VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ tap, 3 x inv_u
CT  ph VSS 15f                            $ tap wire
.ends dco_half

* --------------------------------------------------------------- local logic
.subckt dco_inv a y VDD VSS n=1
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m={n}  $ inv_u (unit_cells.csv)
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}  $ inv_u
.ends dco_inv
* y = not (a and b): a code bit gated by en
.subckt dco_nand a b y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66  $ inv_u pull-up
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66
XMNA y a x   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2 x inv_u: series pair
XMNB x b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dco_nand

* ======================================================================== dco
.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 VDD VSS
* en buffer: eni (active high) and enbi drive the always-on enables of all 8 nodes
XIEN1 en enb1 VDD VSS dco_inv             $ inv_u: the port sees one unit gate
XIEN2 enb1 eni VDD VSS dco_inv n=2        $ 2 x inv_u: 64 enable gates + 4 resets + 15 NAND inputs (static net)
XIEN3 eni enbi VDD VSS dco_inv n=2        $ 2 x inv_u: 64 pfet enable gates + 4 resets
CEN  eni  VSS 16f                         $ wire, 80 um along the ring
CENB enbi VSS 16f
* code bits gated by en: e = bit and en, eb its complement (each runs along 8 half-stages)
XNB0 band0 eni e0b VDD VSS dco_nand
XIB0 e0b e0 VDD VSS dco_inv
XNB1 band1 eni e1b VDD VSS dco_nand
XIB1 e1b e1 VDD VSS dco_inv
XNB2 band2 eni e2b VDD VSS dco_nand
XIB2 e2b e2 VDD VSS dco_inv
XNB3 band3 eni e3b VDD VSS dco_nand
XIB3 e3b e3 VDD VSS dco_inv
XNB4 band4 eni e4b VDD VSS dco_nand
XIB4 e4b e4 VDD VSS dco_inv
XNF0 fine0 eni f0b VDD VSS dco_nand
XIF0 f0b f0 VDD VSS dco_inv
XNF1 fine1 eni f1b VDD VSS dco_nand
XIF1 f1b f1 VDD VSS dco_inv
XNF2 fine2 eni f2b VDD VSS dco_nand
XIF2 f2b f2 VDD VSS dco_inv
XNF3 fine3 eni f3b VDD VSS dco_nand
XIF3 f3b f3 VDD VSS dco_inv
XNF4 fine4 eni f4b VDD VSS dco_nand
XIF4 f4b f4 VDD VSS dco_inv
XNF5 fine5 eni f5b VDD VSS dco_nand
XIF5 f5b f5 VDD VSS dco_inv
XNF6 fine6 eni f6b VDD VSS dco_nand
XIF6 f6b f6 VDD VSS dco_inv
XNF7 fine7 eni f7b VDD VSS dco_nand
XIF7 f7b f7 VDD VSS dco_inv
XNF8 fine8 eni f8b VDD VSS dco_nand
XIF8 f8b f8 VDD VSS dco_inv
XNF9 fine9 eni f9b VDD VSS dco_nand
XIF9 f9b f9 VDD VSS dco_inv
CE0  e0  VSS 16f                          $ enable wires, 80 um each
CE0B e0b VSS 16f
CE1  e1  VSS 16f
CE1B e1b VSS 16f
CE2  e2  VSS 16f
CE2B e2b VSS 16f
CE3  e3  VSS 16f
CE3B e3b VSS 16f
CE4  e4  VSS 16f
CE4B e4b VSS 16f
CF0  f0  VSS 4f                           $ bits 0..4: short local wires, 20 um
CF0B f0b VSS 2f
CF1  f1  VSS 4f
CF1B f1b VSS 2f
CF2  f2  VSS 4f
CF2B f2b VSS 2f
CF3  f3  VSS 4f
CF3B f3b VSS 2f
CF4  f4  VSS 16f                          $ bit 4 runs to four nodes
CF4B f4b VSS 2f
CF5  f5  VSS 16f                          $ bits 5..9: along the ring
CF5B f5b VSS 2f
CF6  f6  VSS 16f
CF6B f6b VSS 2f
CF7  f7  VSS 16f
CF7B f7b VSS 2f
CF8  f8  VSS 16f
CF8B f8b VSS 2f
CF9  f9  VSS 16f
CF9B f9b VSS 2f

* the ring: half-stage in out tap
XHA0 b3 a0 ph4 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half
XHA1 a0 a1 ph1 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half
XHA2 a1 a2 ph6 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half
XHA3 a2 a3 ph3 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half
XHB0 a3 b0 ph0 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half
XHB1 b0 b1 ph5 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half
XHB2 b1 b2 ph2 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half
XHB3 b2 b3 ph7 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f5 f6 f7 f8 f9 VDD VSS dco_half

* cross-coupled pairs, always on: about 1.4 tri units each way, 17 % of the band-0
* drive (8 units; DC current at out = VDD/2, tt); l 0.32 keeps it under 20 %
XXPA0 b0 a0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66  $ w of tri_u; l for <= 20 % of the band-0 drive
XXNA0 b0 a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum w; l as the pfet
XXPB0 a0 b0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66
XXNB0 a0 b0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXPA1 b1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66
XXNA1 b1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXPB1 a1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66
XXNB1 a1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXPA2 b2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66
XXNA2 b2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXPB2 a2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66
XXNB2 a2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXPA3 b3 a3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66
XXNA3 b3 a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XXPB3 a3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.32 ad=0.30 as=0.30 pd=2.66 ps=2.66
XXNB3 a3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.12 as=0.12 pd=1.42 ps=1.42
* cross-coupled tristate pairs with band bits 3 (1 unit) and 4 (3 units): the pair
* grows with the drive, 9-18 % of it at every band
XX3A0 a0 b0 e3 e3b VDD VSS dco_tri n=1    $ bit 3: 1 tri unit each way
XX3B0 b0 a0 e3 e3b VDD VSS dco_tri n=1
XX3A1 a1 b1 e3 e3b VDD VSS dco_tri n=1
XX3B1 b1 a1 e3 e3b VDD VSS dco_tri n=1
XX3A2 a2 b2 e3 e3b VDD VSS dco_tri n=1
XX3B2 b2 a2 e3 e3b VDD VSS dco_tri n=1
XX3A3 a3 b3 e3 e3b VDD VSS dco_tri n=1
XX3B3 b3 a3 e3 e3b VDD VSS dco_tri n=1
XX4A0 a0 b0 e4 e4b VDD VSS dco_tri n=3    $ bit 4: 3 tri units each way
XX4B0 b0 a0 e4 e4b VDD VSS dco_tri n=3
XX4A1 a1 b1 e4 e4b VDD VSS dco_tri n=3
XX4B1 b1 a1 e4 e4b VDD VSS dco_tri n=3
XX4A2 a2 b2 e4 e4b VDD VSS dco_tri n=3
XX4B2 b2 a2 e4 e4b VDD VSS dco_tri n=3
XX4A3 a3 b3 e4 e4b VDD VSS dco_tri n=3
XX4B3 b3 a3 e4 e4b VDD VSS dco_tri n=3

* stop state: with en low every ring driver is off; these set a0 a2 b1 b3 low and
* b0 b2 a1 a3 high, against the always-on pairs at most, in < 2 ns
XRA0 a0 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ reset low: 2 x inv_u n, beats the xc pfet (1.04/0.32)
XRA2 a2 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB1 b1 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB3 b3 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB0 b0 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ reset high: beats the xc nfet (0.42/0.32)
XRB2 b2 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRA1 a1 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRA3 a3 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* fine bits 0..4: one unit on one node is 4 LSB; at most one unit a node
XL4A a0 a1 f4 VDD VSS dco_fu n=1          $ bit 4 = 16 LSB: one unit on a1 b1 a3 b3
XL4B b0 b1 f4 VDD VSS dco_fu n=1
XL4C a2 a3 f4 VDD VSS dco_fu n=1
XL4D b2 b3 f4 VDD VSS dco_fu n=1
XL3A a1 a2 f3 VDD VSS dco_fu n=1          $ bit 3 = 8 LSB: one unit on a2 b2
XL3B b1 b2 f3 VDD VSS dco_fu n=1
XL2A b3 a0 f2 VDD VSS dco_fu n=1          $ bit 2 = 4 LSB: one unit on a0
XL1B a3 b0 f1 VDD VSS dco_fu n=1 nl=1 ld=0.55 le=0.55  $ bit 1 = 2 LSB on b0: one long device; data/enable l trimmed by measurement (l 0.45: 2.2 LSB tt band 0)
XL0B a3 b0 f0 VDD VSS dco_fu n=1 nl=1 ld=1.7 le=1.7    $ bit 0 = 1 LSB on b0: l trimmed by measurement (l 1.3: 1.6 LSB ss_hot band 0; l 1.7: 1.1 LSB ss_hot band 0, -2 LSB tt band 31)
.ends dco
