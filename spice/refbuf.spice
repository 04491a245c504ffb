* refbuf: reference clock input buffer of troughtrack.
* Schmitt trigger (hysteresis ~150 mV) for a 40 MHz CMOS input with 2 ns edges,
* then a three-stage tapered chain that drives ref_clk: the 20 TDC sampler
* clocks, the logic clock and their wiring (~75 fF, modelled in bench/ref_edge.sp).
* Output edge <= 100 ps at tt (row ref_edge <= 150 ps at every corner);
* ~18 uW at 40 MHz (budget 50 uW).
*
* Schmitt: the six-device form. The feedback device MNF (MPF) holds the source
* node ns (ps) of the input stack near the far rail while x is high (low), so
* the input must pass further before x flips. The hysteresis is the feedback
* device's strength against the input stack: at l = 10 it is ~1/20 of the input
* devices' drive (sizing/tables/fet_n_tt.csv, I_D/W at l = 10 against l = 0.5),
* which gives 145-200 mV over the corners; at l = 1 it was 0.5 V
* (docs/failures.md). The input devices are l = 0.5 so that the crowbar
* current while a 2 ns edge crosses the window stays ~10 uA (fet_n_tt.csv:
* 17 uA/um at V_GS = 0.9 V, l = 0.5), most of this block's power.
* The chain uses inv_u (sizing/tables/unit_cells.csv: nfet 0.42/0.15, pfet
* 1.04/0.15, P/N 2.48) and tapers by ~4 (sizing/tables/cell_delay.csv).
*
* Ports: in (CMOS reference), out (ref_clk, same polarity), VDD, VSS.
.subckt refbuf in out VDD VSS
* ---- Schmitt trigger, output x (inverted) ----
XMP1 ps in VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  $ upper pull-up; l = 0.5 bounds crowbar; w ~2.6x the nfet (pfet Vth 0.90 V at l = 0.5, sizing/tables/fet_vth.csv) to centre the window
XMP2 x  in ps  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5  $ lower pull-up, equal to MP1
XMPF ps x  VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10   $ feedback: pulls ps down while x is low; l = 10 for ~150 mV (see above)
XMN2 x  in ns  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.5  $ upper pull-down; l = 0.5 bounds crowbar (fet_n_tt.csv)
XMN1 ns in VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.5  $ lower pull-down, equal to MN2
XMNF ns x  VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10   $ feedback: pulls ns up while x is high; l = 10 for ~150 mV
Cw_x x VSS 2f                                               $ wire: Schmitt to stage 1, 5 um planned (minimum 2 fF)
* ---- tapered chain: 1, 5, 16 inv_u; three stages, so out = in ----
XMP3 y1 x  VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15                 $ stage 1: 1 inv_u, a light load keeps the Schmitt's own edge fast
XMN3 y1 x  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15                 $ stage 1 pull-down
Cw_y1 y1 VSS 2f                                                          $ wire, 5 um planned (minimum 2 fF)
XMP4 y2 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=5 mult=5      $ stage 2: 5 inv_u, FO ~5 from stage 1 (cell_delay.csv)
XMN4 y2 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=5 mult=5      $ stage 2 pull-down
Cw_y2 y2 VSS 2f                                                          $ wire, 5 um planned (minimum 2 fF)
XMP5 out y2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=16 mult=16   $ stage 3: 16 inv_u pull-ups, FO ~3 into 75 fF + own drain: rise ~77 ps at tt
XMN5 out y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=14 mult=14   $ stage 3: 14 units of pull-down, fall ~71 ps at tt, matched to the rise
.ends refbuf
