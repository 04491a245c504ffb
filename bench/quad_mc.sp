* quad_mc: troughtrack quadrature divider (quad) at 640 MHz in, 160 MHz out, 0.5 pF a side

*---- Include ------------------------------------------------------------------
.include ../spice/quad.spice

*---- Options ------------------------------------------------------------------
.options method=trap

*---- Parameters ---------------------------------------------------------------
* fclk: the DCO at the top of its range. The clock reaches quad through a tap
* inverter of 6 inv_u (sizing/tables/unit_cells.csv) into 15 fF of tap wire
* and 4 fF of the predivider's clock input: a CMOS edge of 57 ps up, 46 ps
* down (10-90 %) at tt, shaped by the corner as the DCO's own tap is. The tap
* inverter sits on its own supply so that power_mw is the quad's alone.
* en is high from the start. rst_n holds the clear until 1.5 ns, inside a low
* phase of clk, so every sample starts from 00 at the same clk edge.
.param vdd=1.8
.param fclk=640e6
.param tclk={1/fclk}
.param cout=0.5p

*---- Sources ------------------------------------------------------------------
Vdd  VDD  0 {vdd}
Vddt VDDT 0 {vdd}
Ven  en   0 {vdd}
Vrst rst_n 0 PWL(0 0 1.5n 0 1.53n {vdd})
Vdrv drv  0 PULSE({vdd} 0 {tclk/4} 30p 30p {tclk/2-30p} {tclk})
XTP clk drv VDDT VDDT sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 m=6 mult=6  $ tap inverter, 6 inv_u
XTN clk drv 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=6 mult=6
Ctap clk 0 19f                                                         $ tap wire 15 fF + predivider clock 4 fF

*---- DUT ----------------------------------------------------------------------
Xdut clk en rst_n i q VDD 0 quad
Cli i 0 {cout}
Clq q 0 {cout}

*---- Measures -----------------------------------------------------------------
* From the second rise of i after the clear (the first after 9 ns): its fall
* and next rise give the duty cycle and the period; the first rise of q after
* it gives the spacing; 10-90 % edges of both outputs, the slowest printed;
* supply power over one output period (power_mw, for review).
* The first rise of i after the clear is launched by en_s rather than by q,
* and its cycle is off by up to 0.87 deg (sf_cold, sample 23), so it is
* skipped. Each measure starts from the one before and from a sentinel,
* since a failed measure keeps its value, and the figures are printed as
* failed unless every time was found and they come in order.

*---- Control ------------------------------------------------------------------
.control
* Step 12.5 ps, 125 steps of the 640 MHz clock. Against 10 ps it moved
* duty by at most 0.0025 %, spacing 0.0035 deg and the edge 0.61 ps
* (ff_cold), each under its resolution (0.01 %, 0.01 deg, 1 ps); see
* doc/convergence.md. The last measured edge (q's second rise) comes by
* 20.1 ns in every sample at every corner.
tran 12.5p 21n
let vh = 0.5*mean(v(VDD))
let v10 = 0.2*vh
let v90 = 1.8*vh

* edge times, each from the one before
let t_ir = -1
let t_if = -1
let t_ir2 = -1
let t_qr = -1
let t_qf = -1
let t_qr2 = -1
meas tran t_ir when v(i)=$&vh rise=1 from=9n
meas tran t_if when v(i)=$&vh fall=1 from=$&t_ir
meas tran t_ir2 when v(i)=$&vh rise=1 from=$&t_if
meas tran t_qr when v(q)=$&vh rise=1 from=$&t_ir
meas tran t_qf when v(q)=$&vh fall=1 from=$&t_qr
meas tran t_qr2 when v(q)=$&vh rise=1 from=$&t_qf
let ordered = (t_ir gt 9e-9) and (t_if gt t_ir) and (t_ir2 gt t_if) and (t_qr gt t_ir) and (t_qf gt t_qr) and (t_qr2 gt t_qf)

* 10-90 % edges and supply current
let ta = t_ir - 500p
let tr_i = -1
let tf_i = -1
let tr_q = -1
let tf_q = -1
let i_vdd = 1
meas tran tr_i trig v(i) val=$&v10 rise=1 td=$&ta targ v(i) val=$&v90 rise=1 td=$&ta
meas tran tf_i trig v(i) val=$&v90 fall=1 td=$&ta targ v(i) val=$&v10 fall=1 td=$&ta
meas tran tr_q trig v(q) val=$&v10 rise=1 td=$&ta targ v(q) val=$&v90 rise=1 td=$&ta
meas tran tf_q trig v(q) val=$&v90 fall=1 td=$&ta targ v(q) val=$&v10 fall=1 td=$&ta
meas tran i_vdd avg i(Vdd) from=$&t_ir to=$&t_ir2
let edges_found = (tr_i gt 0) and (tf_i gt 0) and (tr_q gt 0) and (tf_q gt 0)

if ordered
  let tout = t_ir2 - t_ir
  let duty_i_pct = 100*(t_if - t_ir)/tout
  let duty_q_pct = 100*(t_qf - t_qr)/(t_qr2 - t_qr)
  let iq_deg = 360*(t_qr - t_ir)/tout
  echo "duty_i_pct = $&duty_i_pct"
  echo "duty_q_pct = $&duty_q_pct"
  echo "iq_deg = $&iq_deg"
else
  echo "duty_i_pct = failed"
  echo "duty_q_pct = failed"
  echo "iq_deg = failed"
end
if edges_found
  let edge_ps = 1e12*max(max(tr_i, tf_i), max(tr_q, tf_q))
  echo "edge_ps = $&edge_ps"
else
  echo "edge_ps = failed"
end
if i_vdd lt 0
  let power_mw = -1e3*i_vdd*2*vh
  echo "power_mw = $&power_mw"
else
  echo "power_mw = failed"
end
quit
.endc
.end
