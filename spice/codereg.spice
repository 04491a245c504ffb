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

* clock: clk -> na -> nb, then split into ckb (inverter) and ckp (a pass
* gate held on, for about an inverter's delay). With ckb one inverter behind
* ckp, as first drawn, s1 rose only once ckb had opened the slave gate's
* pfet, and a falling output came 60 ps after a rising one at tt.
XC0P na clk VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=3 mult=3   $ the pin sees 3 units
XC0N na clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 mult=3
XC1P nb na VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=16 mult=16 $ 16 units: ckb's driver and the pass gate into ckp
XC1N nb na VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 mult=16
XC2P ckb nb VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=24 mult=24 $ 24 units into 15 flops, ~70 fF
XC2N ckb nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=24 mult=24
XC3N ckp VDD nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate held on; its size sets ckp against ckb
XC3P ckp VSS nb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_clk clk VSS 2f   $ pin to the first stage, 5 um
Cw_na na VSS 2f     $ 5 um
Cw_nb nb VSS 4f     $ 20 um
Cw_ckp ckp VSS 16f  $ spine along 15 flops at 5 um pitch, 80 um
Cw_ckb ckb VSS 16f  $ spine along 15 flops at 5 um pitch, 80 um

* flops, band then fine, bit 0 first
XB0 band_d0 band0 ckp ckb VDD VSS codereg_ff
XB1 band_d1 band1 ckp ckb VDD VSS codereg_ff
XB2 band_d2 band2 ckp ckb VDD VSS codereg_ff
XB3 band_d3 band3 ckp ckb VDD VSS codereg_ff
XB4 band_d4 band4 ckp ckb VDD VSS codereg_ff
XF0 fine_d0 fine0 ckp ckb VDD VSS codereg_ff
XF1 fine_d1 fine1 ckp ckb VDD VSS codereg_ff
XF2 fine_d2 fine2 ckp ckb VDD VSS codereg_ff
XF3 fine_d3 fine3 ckp ckb VDD VSS codereg_ff
XF4 fine_d4 fine4 ckp ckb VDD VSS codereg_ff
XF5 fine_d5 fine5 ckp ckb VDD VSS codereg_ff
XF6 fine_d6 fine6 ckp ckb VDD VSS codereg_ff
XF7 fine_d7 fine7 ckp ckb VDD VSS codereg_ff
XF8 fine_d8 fine8 ckp ckb VDD VSS codereg_ff
XF9 fine_d9 fine9 ckp ckb VDD VSS codereg_ff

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
.subckt codereg_ff d q ckp ckb VDD VSS
XTM1 m1 ckb d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master gate; minimum
XTM2 m1 ckp d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1P m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=2 mult=2 $ 2 units: drives s1 through the slave gate at the clock edge
XM1N m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 mult=2
XKM1 km1 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ master keeper, on while clk is high; minimum
XKM2 m1 ckb km1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM3 m1 ckp km2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKM4 km2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTS1 s1 ckp m2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10 $ slave gate
XTS2 s1 ckb m2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XS1P sl s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave inverter, feeds only the keeper
XS1N sl s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS1 ks1 sl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slave keeper, on while clk is low; minimum
XKS2 s1 ckp ks1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS3 s1 ckb ks2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKS4 ks2 sl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOP q s1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=3 mult=3 $ output, 3 units into the wire and the DCO's NAND, ~15 fF
XON q s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 mult=3
.ends codereg_ff
