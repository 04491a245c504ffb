* Reference clock driver of the tdc_sweep bench

* Stages 1 to 3 of spice/refbuf.spice (1, 6 and 24 inv_u) with its sizes
* and stage wires. Its Schmitt front end is left out because a 2 ns input edge
* cannot be placed to a picosecond.
.subckt tdc_refdrive in out VDD VSS
XMP3 y1 in VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ refbuf stage 1
XMN3 y1 in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_y1 y1 VSS 2f
XMP4 y2 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6 mult=6 $ refbuf stage 2
XMN4 y2 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6 mult=6
Cw_y2 y2 VSS 2f
XMP5 out y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=24 mult=24 $ refbuf stage 3
XMN5 out y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=24 mult=24
.ends tdc_refdrive
