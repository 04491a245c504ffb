* dco: ring DCO of troughtrack

* ---------------------------------------------------------------- drive unit
* The pfet data device is hvt, as in sky130_fd_sc_hd__inv_1, so the unit's
* period moves with VDD as the logic's does at every corner. Regular pfets
* tracked 1.3 to 1.6 times the logic at ff_cold.
.subckt dco_unit in out e eb VDD VSS n=1
XMPE pe  eb  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.10 l=0.35 ad=0.32 as=0.32 pd=2.78 ps=2.78 m={n}  $ lvt enable: its drop barely moves with VDD
XMPD out in  pe  VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 m={n}  $ hvt data; w sets the band step against the node load
XMND out in  ne  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}  $ l 0.53 slows the unit to the band plan; nfets track the logic at any l
XMNE ne  e   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}
.ends dco_unit

* ------------------------------------------------------------------ fine unit
* Pull-down only, on a and b sides alike: one unit on one node is 16 LSB.
.subckt dco_fine in out e VDD VSS n=1 w=0.42
XMND out in  nf  VSS sky130_fd_pr__nfet_01v8 w={w} l=0.36 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m={n}  $ short data device; l sets the 64 units to 0.43-0.52 of the band-0 frequency
XMNE nf  e   VSS VSS sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58} m={n}
.ends dco_fine

* --------------------------------------------------------------- half-stage
.subckt dco_half in out ph en enb e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS
XA  in out en enb VDD VSS dco_unit n=7     $ always on: band 0 at ff_cold stays below the 282.5 MHz floor
XC0 in out e0 e0b VDD VSS dco_unit n=1
XC1 in out e1 e1b VDD VSS dco_unit n=2
XC2 in out e2 e2b VDD VSS dco_unit n=4
XC3 in out e3 e3b VDD VSS dco_unit n=8
XC4 in out e4 e4b VDD VSS dco_unit n=16
XF7 in out f7 VDD VSS dco_fine n=1         $ fine bit 7: one unit a node, 128 LSB
XF8 in out f8 VDD VSS dco_fine n=2
XF9 in out f9 VDD VSS dco_fine n=4
CW  out VSS 10f                             $ ring node wire, abutted stages
XTP ph out VDD VDD sky130_fd_pr__pfet_01v8 w=3.12 l=0.15 ad=0.90 as=0.90 pd=6.82 ps=6.82  $ tap, 3 x inv_u
XTN ph out VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
CT  ph VSS 15f                              $ tap wire
.ends dco_half

* -------------------------------------------------------- cross-coupled pair
* Plain inverters of the logic's kinds, stronger than the 20 % of the drive
* first planned. A strong pair pulls the ring's supply sensitivity towards the
* logic's: with half this pair the ratio at ff_cold rose from 1.09 to 1.15.
.subckt dco_xc a b VDD VSS
XPA a b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNA a b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XPB b a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XNB b a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
.ends dco_xc

* --------------------------------------------------------------- local logic
.subckt dco_inv a y VDD VSS n=1
XMP y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m={n}
XMN y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={n}
.ends dco_inv

.subckt dco_nand a b y VDD VSS
XMPA y a VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66
XMPB y b VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66
XMNA y a x   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB x b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dco_nand

.subckt dco_nor a b y VDD VSS
XMPA y a x   VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74
XMPB x b VDD VDD sky130_fd_pr__pfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74
XMNA y a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB y b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dco_nor

* ======================================================================== dco
.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 VDD VSS

* en buffer
XIEN1 en enb1 VDD VSS dco_inv
XIEN2 enb1 eni VDD VSS dco_inv n=3        $ 56 enable gates, resets, gates of the code logic
XIEN3 eni enbi VDD VSS dco_inv n=3
CEN  eni  VSS 16f                         $ wire, 80 um along the ring
CENB enbi VSS 16f

* code bits gated by en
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
* complements of fine bits 0..3 for the pair partners: high when en and not bit
XGF0 fine0 enbi g0 VDD VSS dco_nor
XGF1 fine1 enbi g1 VDD VSS dco_nor
XGF2 fine2 enbi g2 VDD VSS dco_nor
XGF3 fine3 enbi g3 VDD VSS dco_nor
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
CF0  f0  VSS 4f                           $ bits 0..6 reach one to four nodes, 20 um
CF0B f0b VSS 2f
CF1  f1  VSS 4f
CF1B f1b VSS 2f
CF2  f2  VSS 4f
CF2B f2b VSS 2f
CF3  f3  VSS 4f
CF3B f3b VSS 2f
CF4  f4  VSS 4f
CF4B f4b VSS 2f
CF5  f5  VSS 4f
CF5B f5b VSS 2f
CF6  f6  VSS 8f
CF6B f6b VSS 2f
CF7  f7  VSS 16f                          $ bits 7..9 along the ring
CF7B f7b VSS 2f
CF8  f8  VSS 16f
CF8B f8b VSS 2f
CF9  f9  VSS 16f
CF9B f9b VSS 2f
CG0  g0  VSS 4f
CG1  g1  VSS 4f
CG2  g2  VSS 4f
CG3  g3  VSS 4f

* the ring: half-stage in out tap
XHA0 b3 a0 ph4 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half
XHA1 a0 a1 ph1 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half
XHA2 a1 a2 ph6 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half
XHA3 a2 a3 ph3 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half
XHB0 a3 b0 ph0 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half
XHB1 b0 b1 ph5 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half
XHB2 b1 b2 ph2 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half
XHB3 b2 b3 ph7 eni enbi e0 e0b e1 e1b e2 e2b e3 e3b e4 e4b f7 f8 f9 VDD VSS dco_half

* cross-coupled pairs, and tristate pairs that grow with band bits 3 and 4
XX0 a0 b0 VDD VSS dco_xc
XX1 a1 b1 VDD VSS dco_xc
XX2 a2 b2 VDD VSS dco_xc
XX3 a3 b3 VDD VSS dco_xc
XX3A0 b0 a0 e3 e3b VDD VSS dco_unit n=1
XX3B0 a0 b0 e3 e3b VDD VSS dco_unit n=1
XX3A1 b1 a1 e3 e3b VDD VSS dco_unit n=1
XX3B1 a1 b1 e3 e3b VDD VSS dco_unit n=1
XX3A2 b2 a2 e3 e3b VDD VSS dco_unit n=1
XX3B2 a2 b2 e3 e3b VDD VSS dco_unit n=1
XX3A3 b3 a3 e3 e3b VDD VSS dco_unit n=1
XX3B3 a3 b3 e3 e3b VDD VSS dco_unit n=1
XX4A0 b0 a0 e4 e4b VDD VSS dco_unit n=2
XX4B0 a0 b0 e4 e4b VDD VSS dco_unit n=2
XX4A1 b1 a1 e4 e4b VDD VSS dco_unit n=2
XX4B1 a1 b1 e4 e4b VDD VSS dco_unit n=2
XX4A2 b2 a2 e4 e4b VDD VSS dco_unit n=2
XX4B2 a2 b2 e4 e4b VDD VSS dco_unit n=2
XX4A3 b3 a3 e4 e4b VDD VSS dco_unit n=2
XX4B3 a3 b3 e4 e4b VDD VSS dco_unit n=2

* fine bits 4..6 on single nodes, so that every code 2^k - 1 puts one unit on each node
XL6A b3 a0 f6 VDD VSS dco_fine           $ bit 6: a0 a2 b0 b2
XL6B a1 a2 f6 VDD VSS dco_fine
XL6C a3 b0 f6 VDD VSS dco_fine
XL6D b1 b2 f6 VDD VSS dco_fine
XL5A a0 a1 f5 VDD VSS dco_fine           $ bit 5: a1 b3
XL5B b2 b3 f5 VDD VSS dco_fine
XL4A a2 a3 f4 VDD VSS dco_fine           $ bit 4: a3

* fine bits 0..3 on b1: each bit swaps one stack of minimum devices for a
* longer one, which its complement enables (B: data and three 0.6 um
* devices). The DC current ratios of such stacks hold within 2 % over the
* corners, where width steps of one device moved 15 %. On fast edges the
* stacks lose worth against a unit: bits 0-3 fall from 1.3 to 0.7-1.0 band
* LSB a code between bands 0 and 31, so the carries into bits 4-9 spread
* over -0.3 to 2.3 LSB at ss_hot and no static trim holds the DNL to 1 LSB.
* bit 3: 0.50 of a unit
XS3AD b1 b0 s3a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3A1 s3a1 f3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.33 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3BD b1 b0 s3b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3B1 s3b1 g3 s3b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3B2 s3b2 g3 s3b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3B3 s3b3 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 2: 0.25
XS2AD b1 b0 s2a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2A1 s2a1 f2 s2a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2A2 s2a2 f2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2BD b1 b0 s2b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2B1 s2b1 g2 s2b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2B2 s2b2 g2 s2b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2B3 s2b3 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 1: 0.125
XS1AD b1 b0 s1a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1A1 s1a1 f1 s1a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1A2 s1a2 f1 s1a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1A3 s1a3 f1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1BD b1 b0 s1b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1B1 s1b1 g1 s1b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1B2 s1b2 g1 s1b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1B3 s1b3 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 0: 0.0625
XS0AD b1 b0 s0a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0A1 s0a1 f0 s0a2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0A2 s0a2 f0 s0a3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0A3 s0a3 f0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0BD b1 b0 s0b1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0B1 s0b1 g0 s0b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0B2 s0b2 g0 s0b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0B3 s0b3 g0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* balance: the other nodes carry what b1 carries at code 0 (four B stacks)
XBLA0D a0 b3 bla01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA01 bla01 eni bla02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA02 bla02 eni bla03 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA03 bla03 eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA1D a1 a0 bla11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA11 bla11 eni bla12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA12 bla12 eni bla13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA13 bla13 eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA2D a2 a1 bla21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA21 bla21 eni bla22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA22 bla22 eni bla23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA23 bla23 eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA3D a3 a2 bla31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA31 bla31 eni bla32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA32 bla32 eni bla33 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLA33 bla33 eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB0D b0 a3 blb01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB01 blb01 eni blb02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB02 blb02 eni blb03 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB03 blb03 eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB2D b2 b1 blb21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB21 blb21 eni blb22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB22 blb22 eni blb23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB23 blb23 eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB3D b3 b2 blb31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB31 blb31 eni blb32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB32 blb32 eni blb33 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XBLB33 blb33 eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4

* stop state: with en low every driver is off; these set a0 a2 b1 b3 low and
* b0 b2 a1 a3 high, which the cross-coupled pairs hold
XRA0 a0 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRA2 a2 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB1 b1 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB3 b3 enbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRB0 b0 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRB2 b2 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRA1 a1 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRA3 a3 eni  VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends dco
