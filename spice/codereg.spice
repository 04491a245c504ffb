* codereg: the DCO's code register
*
* Fifteen identical flops on ref_clk beside the DCO capture the logic's next
* code (band_d, fine_d) and drive the DCO's code inputs over equal wires.
* A late or early bit at the fine carry 511 <-> 512 moves the DCO's edge by
* 0.126 ps a ps of skew, so what matters is the arrival spread between bits,
* rising against falling: every flop is one cell with one load, on one clock
* spine, and each output edge passes the same two stages (slave pass gate,
* output inverter) whichever way it goes.
* Unit inv_u (sizing/tables/unit_cells.csv): nfet 0.42/0.15, pfet 1.04/0.15.
* Junction geometry: ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
.subckt codereg clk band_d0 band_d1 band_d2 band_d3 band_d4
+ fine_d0 fine_d1 fine_d2 fine_d3 fine_d4 fine_d5 fine_d6 fine_d7 fine_d8 fine_d9
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 VDD VSS

* clock: clk -> na -> nb, shared; each flop splits nb into its own ckb and ckp
XC0P na clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6 mult=6   $ the pin sees 6 units, 13 fF
XC0N na clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6 mult=6
XC1P nb na VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=24 mult=24 $ 24 units into 15 local splits, ~110 fF
XC1N nb na VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=24 mult=24
Cw_clk clk VSS 2f   $ pin to the first stage, 5 um
Cw_na na VSS 2f     $ 5 um
Cw_nb nb VSS 24f    $ spine along 15 flops at 8 um pitch, 120 um

* flops, band then fine, bit 0 first
XB0 band_d0 band0 nb VDD VSS codereg_ff
XB1 band_d1 band1 nb VDD VSS codereg_ff
XB2 band_d2 band2 nb VDD VSS codereg_ff
XB3 band_d3 band3 nb VDD VSS codereg_ff
XB4 band_d4 band4 nb VDD VSS codereg_ff
XF0 fine_d0 fine0 nb VDD VSS codereg_ff
XF1 fine_d1 fine1 nb VDD VSS codereg_ff
XF2 fine_d2 fine2 nb VDD VSS codereg_ff
XF3 fine_d3 fine3 nb VDD VSS codereg_ff
XF4 fine_d4 fine4 nb VDD VSS codereg_ff
XF5 fine_d5 fine5 nb VDD VSS codereg_ff
XF6 fine_d6 fine6 nb VDD VSS codereg_ff
XF7 fine_d7 fine7 nb VDD VSS codereg_ff
XF8 fine_d8 fine8 nb VDD VSS codereg_ff
XF9 fine_d9 fine9 nb VDD VSS codereg_ff

* output wires to the DCO's code inputs, all one length
Cw_b0 band0 VSS 8f  $ 40 um
Cw_b1 band1 VSS 8f
Cw_b2 band2 VSS 8f
Cw_b3 band3 VSS 8f
Cw_b4 band4 VSS 8f
Cw_f0 fine0 VSS 8f
Cw_f1 fine1 VSS 8f
Cw_f2 fine2 VSS 8f
Cw_f3 fine3 VSS 8f
Cw_f4 fine4 VSS 8f
Cw_f5 fine5 VSS 8f
Cw_f6 fine6 VSS 8f
Cw_f7 fine7 VSS 8f
Cw_f8 fine8 VSS 8f
Cw_f9 fine9 VSS 8f
.ends codereg

* Static master-slave flop, rising edge: d -> m1 (master gate, open while
* clk is low) -> m2 = !m1 -> s1 (slave gate, open while clk is high) ->
* q = !s1. Keepers are clocked inverters, so no gate fights one as it opens.
* The flop makes its own clock phases from nb: ckb by an inverter and ckp
* through a pass gate held on, which takes about an inverter's delay, so the
* slave gate's two devices open together. Drawn with ckb an inverter behind
* ckp, a falling output came 60 ps after a rising one at tt (s1 rose only once
* ckb opened the pfet). Shared ckp and ckb spines were slowed by the slave
* gates' charge when nine bits switched together, by up to 16 ps at ss and
* -40 C, so each flop drives its own. The clock and data path devices are
* twice what speed needs: mismatch sets the skew, 18 ps mean over 10
* mismatch samples at tt at one size against 11 ps at two.
.subckt codereg_ff d q nb VDD VSS
XLBP ckb nb VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=4 mult=4 $ ckb, 4 units into this flop's ~8 fF
XLBN ckb nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
XLTN ckp VDD nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2 $ ckp, pass gate held on; its size sets its delay against ckb's
XLTP ckp VSS nb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
Cw_ckp ckp VSS 1f  $ local, 5 um
Cw_ckb ckb VSS 1f  $ local, 5 um
XTM1 m1 ckb d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master gate; minimum
XTM2 m1 ckp d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1P m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=4 mult=4 $ 4 units: drives s1 through the slave gate at the clock edge
XM1N m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 mult=4
XKM1 km1 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, on while clk is high; minimum
XKM2 m1 ckb km1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM3 m1 ckp km2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM4 km2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTS1 s1 ckp m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 m=2 mult=2 $ slave gate, 2 x 1.26 um
XTS2 s1 ckb m2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 m=2 mult=2
XS1P sl s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave inverter, feeds only the keeper
XS1N sl s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS1 ks1 sl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, on while clk is low; minimum
XKS2 s1 ckp ks1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS3 s1 ckb ks2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS4 ks2 sl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOP q s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6 mult=6 $ output, 6 units into the wire and the DCO's NAND, ~15 fF
XON q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6 mult=6
.ends codereg_ff
