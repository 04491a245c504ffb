* por: power-on reset of troughtrack.
* por_n is held low while VDD ramps, rises (releases) once VDD has passed
* ~1.3-1.4 V and a 220-300 ns delay has run, and falls again on a brown-out below
* ~1.2-1.3 V. A 90 mV, 1 us droop from any corner's supply (down to 1.62 V at
* ss_hot) stays ~0.45 V above the falling threshold. Static power ~4 uW at tt,
* 5.4 uW at ff_cold (limit 10 uW). Figures: bench/por_ramp.sp.
*
* Detector: the divider R1a+R1b / R2 gives d = k*VDD, k = 0.52, a ratio of like
* resistors, so it holds over process. MND, a long nfet (Vth 0.53 V at l = 2,
* sizing/tables/fet_vth.csv), conducts once d passes its threshold and pulls s
* down against the poly pull-up RPU: the trip is d ~0.7 V, VDD ~1.35 V at tt.
* Heat lowers Vth at ss_hot and cold raises it at ff_cold, so the two corners'
* process shifts partly cancel: the trip moves 1.27-1.38 V over the three.
* RPU is a resistor, not a pfet: a current with no threshold, so at a low VDD
* it always beats MND's leakage (a pfet pull-up lost to it at 0.53 V, ss_hot:
* docs/failures.md).
* When s falls, MPH shorts R1b: k rises to 0.56, d rises, MND pulls harder and
* s snaps; the same step is the hysteresis (falling trip ~0.13 V lower).
* Delay: det charges Cd through Rd; por_n rises when c passes the first
* inverter's threshold (~0.5 VDD): ~0.7 RC. Cd is a pfet in accumulation,
* whose capacitance moves +-3 % over the corners, where a MIM moved +-12 %
* with the resistor's own corner, the same way: delay 219-297 ns over the
* three corners, against 232-414 ns with MIM. The first inverter is skewed
* by threshold, not by size (short pfet, l = 0.5 nfet), so that below ~0.5 V
* of VDD, where no logic works, por_n still sits near VSS, not at VDD/2.
* On a brown-out det falls and MNR empties Cd at once: no delay on assert.
* Resistors are xhigh_po at w = 0.35 (~7.4 kOhm/um at tt, by a hand run of
* l = 80: 0.59 MOhm; 0.68 ss_hot, 0.50 ff_cold).
*
* Ports: por_n (active-low reset, high = released), VDD, VSS.
.subckt por por_n VDD VSS
* ---- divider, d = k*VDD; ~1.6 MOhm in all (xhigh_po w = 0.35: ~7.4 kOhm/um at tt): 1.2 uA at 1.89 V ----
XR1a VDD r1m VSS sky130_fd_pr__res_xhigh_po w=0.35 l=92  $ top, upper part, ~0.68 MOhm
XR1b r1m d   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=14  $ top, lower part, ~0.1 MOhm: shorted by MPH after the trip; sets the hysteresis
XR2  d   VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=115 $ bottom, ~0.85 MOhm; k = R2/(R1a+R1b+R2) = 0.52 for a ~1.35 V trip at tt
XMPH r1m s d VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ hysteresis switch: on (s low) once tripped; minimum size, its on-resistance is part of R1b's
* ---- comparator: nfet threshold against a weak pull-up ----
XMND s d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2      $ detector: l = 2 for a steady Vth (fet_vth.csv) and ~5 mV sigma, ~11 mV of VDD trip
XRPU VDD s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=210  $ pull-up, ~1.55 MOhm: ~0.45 uA at the trip sets MND's trip current; 1.2 uA static at 1.89 V
Cw_s s VSS 2f                                             $ wire, 5 um planned (minimum 2 fF)
XMP1 det s VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ det = not s; minimum: it drives only Rd and MN2
XMN1 det s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ det pull-down, minimum
XMP2 detb det VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ detb drives the reset switch; minimum
XMN2 detb det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ detb pull-down, minimum
Cw_det det VSS 2f                                         $ wire, 5 um planned (minimum 2 fF)
* ---- release delay: Rd*Cd, emptied at once on a brown-out ----
XRd det c VSS sky130_fd_pr__res_xhigh_po w=0.35 l=80     $ 0.59 MOhm at tt (0.50 ff_cold, 0.68 ss_hot): RC ~0.37 us with Cd
XCd VSS c VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=5.1 m=4 mult=4 $ ~0.62 pF: pfet in accumulation, gate c, well tied to VSS in its own nwell; +-3 % over corners
XMNR c detb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum: empties 0.72 pF in a few ns when det falls
* ---- output: two inverters; the first is skewed so that por_n stays low at a VDD too low for logic ----
XMP3 cb c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ short pfet (Vth 0.62 V against 0.90 V at l = 0.5, fet_vth.csv): below ~0.5 V VDD its leakage beats XMN3's and holds cb at VDD, por_n low
XMN3 cb c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5   $ l = 0.5: Vth 0.58 V (fet_vth.csv), so its leakage loses to XMP3's; drive ~ XMP3's, threshold near VDD/2
XMP4 por_n cb VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 $ 1 inv_u (sizing/tables/unit_cells.csv): drives the reset net, ~40 fF
XMN4 por_n cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ pull-down of the same unit
Cw_o por_n VSS 10f                                        $ wire: por_n to its pin, 50 um planned (the top adds the route to the logic)
.ends por
