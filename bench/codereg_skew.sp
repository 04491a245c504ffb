* codereg_skew: code register arrival skew at the fine carry 511 <-> 512

*---- Include ------------------------------------------------------------------
.include ../spice/codereg.spice
.include ../spice/dco.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

*---- Options ------------------------------------------------------------------
.options method=trap
* Arrival times hold to 0.5 ps against a run at a fixed 5 ps step with the
* truncation-error tolerance tightened and long steps between edges.
.options trtol=1

*---- Parameters ---------------------------------------------------------------
* ref_clk at 40 MHz with 190 ps ramps (150 ps 10-90 %, the ref_edge limit)
* through 100 Ohm, about the output resistance of refbuf's last stage.
* The code comes from the logic: one sky130_fd_sc_hd__buf_2 a bit through
* 100 um of wire (20 fF), changing 12.5 ns before each rising edge. Band
* holds at 15; fine runs 511, 512, 511, so edge 2 carries up and edge 3 down.
* Each output drives a dco_nand code input of the DCO with its inverter and
* enable wires, as spice/dco.spice has them; en of the DCO is high.
.param vdd=1.8
.param tref=25n
.param ramp=190p
.param rsource=100
.param t0=20.13n
.csparam cs_tref={tref}

*---- Sources ------------------------------------------------------------------
Vdd VDD 0 {vdd}
Vck src 0 PULSE(0 {vdd} {t0} {ramp} {ramp} {tref/2-ramp} {tref})
Rck src clk {rsource}
Ccl clk 0 10f
Vlow dlow 0 PWL(0 {vdd} {t0+0.5*tref} {vdd} {t0+0.5*tref+100p} 0 {t0+1.5*tref} 0 {t0+1.5*tref+100p} {vdd})
Vhigh dhigh 0 PWL(0 0 {t0+0.5*tref} 0 {t0+0.5*tref+100p} {vdd} {t0+1.5*tref} {vdd} {t0+1.5*tref+100p} 0)

*---- DUT ----------------------------------------------------------------------
* logic outputs: band 01111, fine bits 0-8 on dlow, bit 9 on dhigh
XLB0 VDD 0 0 VDD VDD bd0 sky130_fd_sc_hd__buf_2
XLB1 VDD 0 0 VDD VDD bd1 sky130_fd_sc_hd__buf_2
XLB2 VDD 0 0 VDD VDD bd2 sky130_fd_sc_hd__buf_2
XLB3 VDD 0 0 VDD VDD bd3 sky130_fd_sc_hd__buf_2
XLB4 0 0 0 VDD VDD bd4 sky130_fd_sc_hd__buf_2
XLF0 dlow 0 0 VDD VDD fd0 sky130_fd_sc_hd__buf_2
XLF1 dlow 0 0 VDD VDD fd1 sky130_fd_sc_hd__buf_2
XLF2 dlow 0 0 VDD VDD fd2 sky130_fd_sc_hd__buf_2
XLF3 dlow 0 0 VDD VDD fd3 sky130_fd_sc_hd__buf_2
XLF4 dlow 0 0 VDD VDD fd4 sky130_fd_sc_hd__buf_2
XLF5 dlow 0 0 VDD VDD fd5 sky130_fd_sc_hd__buf_2
XLF6 dlow 0 0 VDD VDD fd6 sky130_fd_sc_hd__buf_2
XLF7 dlow 0 0 VDD VDD fd7 sky130_fd_sc_hd__buf_2
XLF8 dlow 0 0 VDD VDD fd8 sky130_fd_sc_hd__buf_2
XLF9 dhigh 0 0 VDD VDD fd9 sky130_fd_sc_hd__buf_2
Cbd0 bd0 0 20f
Cbd1 bd1 0 20f
Cbd2 bd2 0 20f
Cbd3 bd3 0 20f
Cbd4 bd4 0 20f
Cfd0 fd0 0 20f
Cfd1 fd1 0 20f
Cfd2 fd2 0 20f
Cfd3 fd3 0 20f
Cfd4 fd4 0 20f
Cfd5 fd5 0 20f
Cfd6 fd6 0 20f
Cfd7 fd7 0 20f
Cfd8 fd8 0 20f
Cfd9 fd9 0 20f

Xdut clk bd0 bd1 bd2 bd3 bd4 fd0 fd1 fd2 fd3 fd4 fd5 fd6 fd7 fd8 fd9
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ VDD 0 codereg

* the DCO's code inputs
XNB0 band0 VDD e0b VDD 0 dco_nand
XIB0 e0b e0 VDD 0 dco_inv
XNB1 band1 VDD e1b VDD 0 dco_nand
XIB1 e1b e1 VDD 0 dco_inv
XNB2 band2 VDD e2b VDD 0 dco_nand
XIB2 e2b e2 VDD 0 dco_inv
XNB3 band3 VDD e3b VDD 0 dco_nand
XIB3 e3b e3 VDD 0 dco_inv
XNB4 band4 VDD e4b VDD 0 dco_nand
XIB4 e4b e4 VDD 0 dco_inv
XNF0 fine0 VDD f0b VDD 0 dco_nand
XIF0 f0b f0 VDD 0 dco_inv
XNF1 fine1 VDD f1b VDD 0 dco_nand
XIF1 f1b f1 VDD 0 dco_inv
XNF2 fine2 VDD f2b VDD 0 dco_nand
XIF2 f2b f2 VDD 0 dco_inv
XNF3 fine3 VDD f3b VDD 0 dco_nand
XIF3 f3b f3 VDD 0 dco_inv
XNF4 fine4 VDD f4b VDD 0 dco_nand
XIF4 f4b f4 VDD 0 dco_inv
XNF5 fine5 VDD f5b VDD 0 dco_nand
XIF5 f5b f5 VDD 0 dco_inv
XNF6 fine6 VDD f6b VDD 0 dco_nand
XIF6 f6b f6 VDD 0 dco_inv
XNF7 fine7 VDD f7b VDD 0 dco_nand
XIF7 f7b f7 VDD 0 dco_inv
XNF8 fine8 VDD f8b VDD 0 dco_nand
XIF8 f8b f8 VDD 0 dco_inv
XNF9 fine9 VDD f9b VDD 0 dco_nand
XIF9 f9b f9 VDD 0 dco_inv
CE0  e0  0 16f
CE0B e0b 0 16f
CE1  e1  0 16f
CE1B e1b 0 16f
CE2  e2  0 16f
CE2B e2b 0 16f
CE3  e3  0 16f
CE3B e3b 0 16f
CE4  e4  0 16f
CE4B e4b 0 16f
CF0  f0  0 4f
CF0B f0b 0 2f
CF1  f1  0 4f
CF1B f1b 0 2f
CF2  f2  0 4f
CF2B f2b 0 2f
CF3  f3  0 4f
CF3B f3b 0 2f
CF4  f4  0 16f
CF4B f4b 0 2f
CF5  f5  0 16f
CF5B f5b 0 2f
CF6  f6  0 16f
CF6B f6b 0 2f
CF7  f7  0 16f
CF7B f7b 0 2f
CF8  f8  0 16f
CF8B f8b 0 2f
CF9  f9  0 16f
CF9B f9b 0 2f

*---- Measures -----------------------------------------------------------------
* For edges 2 (511 -> 512) and 3 (512 -> 511): each fine bit's arrival at
* its DCO input, through VDD/2, from 0 to 5 ns after the clock's mid-swing.
* skew_ps is the larger of the two spreads (latest minus earliest of the ten
* bits, which rise and fall against each other at the carry), clk_to_out_ps
* the latest arrival. A bit that does not arrive makes both figures void.

*---- Control ------------------------------------------------------------------
.control
tran 2p 76n 0 200p

let tref = cs_tref
let vh = 0.5*v(VDD)[0]
let skew = 0
let latest = 0
let missing = 0
let edge = 2
while edge le 3
  let t_clock = -1
  meas tran t_clock when v(clk)=$&vh rise=$&edge
  if t_clock < 0
    let missing = 1
    break
  end
  let t_end = t_clock + 5e-9
  let arrivals = vector(10)
  let bit = 0
  while bit lt 10
    let t_bit = -1
    meas tran t_bit when v(fine$&bit)=$&vh cross=1 from=$&t_clock to=$&t_end
    if t_bit < 0
      let missing = 1
    end
    let arrivals[bit] = t_bit - t_clock
    let bit = bit + 1
  end
  let skew = max(skew, vecmax(arrivals) - vecmin(arrivals))
  let latest = max(latest, vecmax(arrivals))
  let edge = edge + 1
end
if missing
  echo "skew_ps = failed"
  echo "clk_to_out_ps = failed"
else
  let skew_ps = 1e12*skew
  let clk_to_out_ps = 1e12*latest
  echo "skew_ps = $&skew_ps"
  echo "clk_to_out_ps = $&clk_to_out_ps"
end
quit
.endc
.end
