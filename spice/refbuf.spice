* refbuf: reference clock input buffer
*
* A six-device Schmitt trigger, then three tapered inverters onto ref_clk,
* which carries the TDC's 20 sampler clocks (90 fF with their tree), 150 um
* of route and the logic's clock root buffer: about 130 fF.
* Hysteresis is the feedback device's strength against the input stack: at
* l = 10 it is ~1/20 of the input devices' drive (sizing/tables/fet_n_tt.csv)
* for 145-200 mV over the corners; at l = 1 it was 0.5 V.
* Junction geometry: ad = as = 0.29 w, pd = ps = 2 (w + 0.29).
.subckt refbuf in out VDD VSS

* Schmitt trigger, x = not in
XMP1 ps in VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ l = 0.5 bounds the crowbar current of a 2 ns edge to ~10 uA; w centres the window (pfet Vth 0.90 V at l = 0.5)
XMP2 x  in ps  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ equal to MP1
XMPF ps x  VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feedback, ~150 mV
XMN2 x  in ns  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ l = 0.5 as the pfets
XMN1 ns in VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ equal to MN2
XMNF ns x  VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feedback, ~150 mV
Cw_x x VSS 2f                                           $ wire, 5 um

* chain of 1, 6 and 24 inv_u (taper ~4, sizing/tables/cell_delay.csv)
XMP3 y1 x  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66               $ one unit: a light load keeps the Schmitt's own edge fast
XMN3 y1 x  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_y1 y1 VSS 2f                                         $ wire, 5 um
XMP4 y2 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6 mult=6
XMN4 y2 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6 mult=6
Cw_y2 y2 VSS 2f                                         $ wire, 5 um
XMP5 out y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=24 mult=24 $ 24 units into ~130 fF: 16 gave a 163 ps fall at ss_hot against the 150 ps row
XMN5 out y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=24 mult=24
.ends refbuf
