* por: power-on reset
*
* The release threshold is set by MND, a long nfet whose gate sees d = 0.79 VDD
* and whose drain current is compared with the current of the poly pull-up
* RPU. MND is biased just below its zero-temperature-coefficient point (about
* 1.2 uA in W/L = 0.84/16), where its falling threshold voltage and falling
* mobility cancel; RPU's negative temperature coefficient raises the trip
* current at heat and takes up the rest. Release lies at 1.33-1.41 V over
* the process skews at -40 and 125 C with 30 mismatch samples, where an nfet
* in weak inversion moved 1.22-1.53 V. The trip current follows RPU, so the
* resistor corner moves the release as far as the process does: ss with
* low-corner resistors at 125 C releases at 1.50 V, ff with high-corner ones
* at 1.31 V (-40 C) and 1.24 V (125 C). MND is 0.84 um wide because at
* 0.42 um its threshold moved further with the process at 125 C, and the two
* ff cases with high-corner resistors then fell under 1.2 V.
* Below about 1 V of supply no logic works, so each stage of the output chain
* has its "off" device long (l = 0.5, Vth 0.58 V n, 0.90 V p against 0.62 V
* for a short pfet, sizing/tables/fet_vth.csv) and its "on" device short: at
* 125 C a short pfet leaks more than a short nfet conducts at 0.3 V, and with
* short devices por_n followed VDD up to 0.83 VDD.
* Junction geometry: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), one contacted
* diffusion a side.
.subckt por por_n VDD VSS

* divider, d = 0.79 VDD (xhigh_po, 7.4 kOhm/um at tt; 1.6 MOhm, 1.2 uA at 1.89 V)
XR1a VDD r1m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=38  $ 0.28 MOhm
XR1b r1m d   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=9   $ 67 kOhm, shorted by MPH once tripped: k 0.79 -> 0.82, the hysteresis
XR2  d   VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=172 $ 1.27 MOhm
XMPH r1m s d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hysteresis switch, on once s is low

* detector
XMND s d VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ l = 16: temperature-flat Vgs at the trip current
XRPU VDD s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=91.5 $ 0.68 MOhm: 1.2 uA at the trip, 2.8 uA static once released at 1.89 V
Cw_s s VSS 2f                                              $ wire, 5 um

* det = not s, detb = det inverted
XMP1 det s VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ off at low supply; w = 1.5 brings the threshold up toward mid-supply
XMN1 det s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ on at low supply
XMP2 detb det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on at low supply
XMN2 detb det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off at low supply
Cw_det det VSS 2f                                          $ wire, 5 um

* release delay: Rd into Cd, emptied by MNR at once on a brown-out
XMP5 rcd detb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives Rd, so det sees only gates; off at low supply
XMN5 rcd detb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRd rcd c VSS sky130_fd_pr__res_xhigh_po w=0.35 l=86     $ 0.63 MOhm: 0.7 RC = 220-320 ns over the corners
XCd VSS c VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=5.1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ 0.62 pF, pfet in accumulation (well at VSS): +-3 % over the corners against +-12 % for MIM
XMNR c detb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties Cd in a few ns

* output
XMP3 cb c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ on at low supply
XMN3 cb c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ off at low supply
XMP4 por_n cb VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.5 ad=0.30 as=0.30 pd=2.66 ps=2.66 $ off at low supply; 40 fF of reset net rises in ~2 ns
XMN4 por_n cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds por_n low at low supply
Cw_o por_n VSS 10f                                         $ wire to the pin, 50 um
.ends por
