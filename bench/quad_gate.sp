* quad_gate: quadrature divider cleared by the power-on reset, from power-up and through a brown-out, with en toggled at random instants

*---- Include ------------------------------------------------------------------
.include ../spice/quad.spice
.include ../spice/por.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

*---- Options ------------------------------------------------------------------
.options method=trap trtol=1

*---- Parameters ---------------------------------------------------------------
* The supply ramps from 0 in 100 ns and por_n releases 300-400 ns in. The
* clock runs only while por_n is high, as the DCO does (its en is por_n), so
* the divider is clocked from the instant its clear lets go.
* At t_bo the supply falls to 0.9 V for 200 ns: por_n falls 100-130 ns later
* and the clock stops with the divider running, in whatever state it has;
* en falls 190 ns in, with the logic's reset. A flop the clear misses keeps that state and sends a
* pulse out once por_n rises again, before any enable. The simulated ramp
* from 0 V wakes every flop at 0, so the brown-out is the case that shows a
* missing clear.
* The clock is the DCO's tap, an inverter of 6 units into 19 fF, fed from a
* 640 MHz square on the supply with 50 ps edges, a smooth function of time so
* that the run takes long steps while por_n holds the clock.
* en comes from the kit's sky130_fd_sc_hd__buf_2 (the logic's quad_en driver)
* through 100 um of wire, low until t_en and then toggled at instants with no
* relation to the clock: high and low times of 0.45 to 4 output periods.
.param vdd=1.8
.param fclk=640e6
.param tclk={1/fclk}
.param cout=0.5p
.param t_ramp=100n
.param t_en=440n
.param t_bo=505n
.param t_stop=1090n
.csparam cs_ten={t_en}
.csparam cs_tbo={t_bo}
.csparam cs_tout={4/fclk}

*---- Sources ------------------------------------------------------------------
Vdd VDD 0 PWL(0 0 {t_ramp} {vdd} {t_bo} {vdd} {t_bo+10n} 0.9 {t_bo+210n} 0.9 {t_bo+220n} {vdd})
Ehalf half 0 VDD 0 0.5
Bdrv drv 0 V = v(VDD)*(1 - 0.25*(1 + tanh(12*sin(2*pi*fclk*time)))*(1 + tanh(50*(v(por_n) - 0.5*v(VDD)))))
Ven enl 0 PWL(0 0 {t_en} 0 {t_en+0.1n} {vdd}
+ {t_en+20.27n} {vdd} {t_en+20.37n} 0
+ {t_en+23.41n} 0 {t_en+23.51n} {vdd}
+ {t_en+33.96n} {vdd} {t_en+34.06n} 0
+ {t_en+36.75n} 0 {t_en+36.85n} {vdd}
+ {t_en+39.64n} {vdd} {t_en+39.74n} 0
+ {t_en+48.18n} 0 {t_en+48.28n} {vdd}
+ {t_en+55.02n} {vdd} {t_en+55.12n} 0
+ {t_en+59.65n} 0 {t_en+59.75n} {vdd}
+ {t_bo+190n} {vdd} {t_bo+190.1n} 0)
Xenbuf enl 0 0 VDD VDD en sky130_fd_sc_hd__buf_2
Cen en 0 20f

*---- DUT ----------------------------------------------------------------------
Xpor por_n VDD 0 por
Cpor por_n 0 30f

XTP clk drv VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6 mult=6
XTN clk drv 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6 mult=6
Ctap clk 0 19f
Xdut clk en por_n i q VDD 0 quad
Cli i 0 {cout}
Clq q 0 {cout}

*---- Measures -----------------------------------------------------------------
* early_pulses: rises of i and q through VDD/2, while VDD is above 0.4 V,
* before en first rises and from 1 ns after por_n falls on the brown-out to
* the end. A por_n released less than 20 ns before t_en, or not released
* again after the brown-out, makes the figure void.
* short_pulse: the shortest time between two edges of i or q from t_en to
* t_bo (high and low times alike), in output periods.
* For review: both releases of por_n and the number of output pulses while en
* toggles.

*---- Control ------------------------------------------------------------------
.control
tran 20p 1090n 0 400p

let ten = cs_ten
let tbo = cs_tbo
let tout = cs_tout
let n = length(time)
let vmid = 0.5*v(VDD)[n-1]

* releases and the brown-out fall of por_n
let t_release = -1
let t_fall = -1
let t_rerelease = -1
meas tran t_release when v(por_n)=v(half) rise=1
meas tran t_fall when v(por_n)=v(half) fall=1 from=$&tbo
let t_after = t_fall + 1e-9
meas tran t_rerelease when v(por_n)=v(half) rise=1 from=$&t_after
let valid = (t_release gt 0) and (t_release lt ten - 20e-9) and (t_fall gt 0) and (t_rerelease gt t_fall)

* pulses with no enable
let live = v(VDD) gt 0.4
let window = (time lt ten) or (time gt t_fall + 1e-9)
let early_pulses = 0
foreach node i q
  let up = (v($node) gt 0.5*v(VDD)) and live
  let rises = (up[1,n-1] gt up[0,n-2]) and window[1,n-1]
  let early_pulses = early_pulses + mean(rises)*length(rises)
end
if valid
  let release_ns = 1e9*t_release
  let rerelease_ns = 1e9*t_rerelease
  echo "early_pulses = $&early_pulses"
  echo "release_ns = $&release_ns"
  echo "rerelease_ns = $&rerelease_ns"
else
  echo "early_pulses = failed"
end

* shortest high or low time while en toggles
let shortest = 1
let pulses = 0
foreach node i q
  let up = v($node) gt vmid
  let flips = (up[1,n-1] ne up[0,n-2]) and (time[1,n-1] gt ten) and (time[1,n-1] lt tbo)
  let count = mean(flips)*length(flips)
  let pulses = pulses + count/2
  let k = 1
  while k lt count
    let t1 = -1
    let t2 = -1
    let k2 = k + 1
    meas tran t1 when v($node)=$&vmid cross=$&k from=$&ten
    meas tran t2 when v($node)=$&vmid cross=$&k2 from=$&ten
    if t1 < 0 or t2 < 0
      let shortest = -1
      break
    end
    let shortest = min(shortest, (t2 - t1)/tout)
    let k = k + 1
  end
end
if pulses lt 4 or shortest < 0
  echo "short_pulse = failed"
else
  let short_pulse = shortest
  echo "short_pulse = $&short_pulse"
  echo "pulses = $&pulses"
end
quit
.endc
.end
