* por_ramp: power-on reset on a 10 us ramp, a 90 mV droop, a brown-out and a collapse

*---- Include ------------------------------------------------------------------
.include ../spice/por.spice

*---- Options ------------------------------------------------------------------
* Steps of up to 16 ns, shortened at por_n's 2 ns edges by the tight
* truncation-error tolerance: against 4 ns steps, release_v moved by under
* 0.5 mV and hold_pct by under 0.004 % (doc/convergence.md).
.options method=trap trtol=1

*---- Parameters ---------------------------------------------------------------
* The supply ramps 0 -> vdd in 10 us, droops by 90 mV for 1 us (10 ns edges),
* falls to 1.0 V and back (brown-out), then collapses to 0 V for 2 us and
* returns in 1 us. The run ends 1 us after the supply is back, and por_n
* rises again by 23.2 us at every corner.
.param vdd=1.8
.param droop=0.09
.param t_dr=12u
.param t_bo=15u
.param t_co=20u
.csparam cs_tdr={t_dr}
.csparam cs_tbo={t_bo}
.csparam cs_tco={t_co}

*---- Sources ------------------------------------------------------------------
Vdd VDD 0 PWL(0 0 10u {vdd} {t_dr} {vdd} {t_dr+10n} {vdd-droop} {t_dr+1.01u} {vdd-droop}
+ {t_dr+1.02u} {vdd} {t_bo} {vdd} {t_bo+1u} 1.0 {t_bo+2u} 1.0 {t_bo+3u} {vdd}
+ {t_co} {vdd} {t_co+0.1u} 0 {t_co+2u} 0 {t_co+3u} {vdd})
Ehalf half 0 VDD 0 0.5

*---- DUT ----------------------------------------------------------------------
* The top's reset net: 150 um of wire (30 fF) and the gates it drives (15 fF).
Xdut por_n VDD 0 por
Cnet por_n 0 45f

*---- Measures -----------------------------------------------------------------
* release_v: the supply at the last rise of por_n through VDD/2 before the
* droop. droop_trips: falls of por_n through VDD/2 from the droop's start to
* 1 us after its end. hold_pct: the highest por_n, in % of VDD, while the
* first ramp is between 0.2 V and 1.0 V. For review: delay_ns from the
* detector's output to the release, static_uw before the droop, brownout_v
* and rerelease_v.
* Each measure starts from a sentinel of -1, and a figure still at -1 is
* printed as failed, since a failed measure keeps the value it had.

*---- Control ------------------------------------------------------------------
.control
tran 16n 24u

let t1 = cs_tdr
let t2 = cs_tdr + 2.02u
let t3 = cs_tbo
let t4 = cs_tbo + 2u
let t5 = cs_tco + 2u
let t6 = cs_tco + 4u

* release and delay
let t_rel = -1
let supply_at_release = -1
let t_det = -1
meas tran t_rel when v(por_n)=v(half) rise=last from=0 to=$&t1
meas tran supply_at_release find v(VDD) when v(por_n)=v(half) rise=last from=0 to=$&t1
meas tran t_det when v(xdut.det)=v(half) rise=last from=0 to=$&t1
if t_rel < 0 or supply_at_release < 0 or t_det < 0
  echo "release_v = failed"
else
  let release_v = supply_at_release
  let delay_ns = 1e9*(t_rel - t_det)
  echo "release_v = $&release_v"
  echo "delay_ns = $&delay_ns"
end

* static power before the droop
let t0 = t1 - 1u
let supply_current = 1
let supply_before = -1
meas tran supply_current avg i(Vdd) from=$&t0 to=$&t1
meas tran supply_before find v(VDD) at=$&t0
if supply_current > 0 or supply_before < 0
  echo "static_uw = failed"
else
  let static_uw = -1e6*supply_current*supply_before
  echo "static_uw = $&static_uw"
end

* falls through the droop, counted on the saved points
let above = v(por_n) gt v(half)
let n = length(above)
let fell = (above[0,n-2] gt above[1,n-1]) and (time[1,n-1] ge t1) and (time[1,n-1] le t2)
let droop_trips = mean(fell)*length(fell)
echo "droop_trips = $&droop_trips"

* hold at low supply on the first ramp
let window = (v(VDD) ge 0.2) and (v(VDD) le 1.0) and (time le 10u)
let points = mean(window)*length(window)
if points < 20
  echo "hold_pct = failed"
else
  let share = window*v(por_n)/(v(VDD) + 1e-6)
  let hold_pct = 100*vecmax(share)
  echo "hold_pct = $&hold_pct"
end

* brown-out and re-release
let supply_at_fall = -1
let supply_at_rerelease = -1
meas tran supply_at_fall find v(VDD) when v(por_n)=v(half) fall=1 from=$&t3 to=$&t4
meas tran supply_at_rerelease find v(VDD) when v(por_n)=v(half) rise=last from=$&t5 to=$&t6
if supply_at_fall < 0
  echo "brownout_v = failed"
else
  let brownout_v = supply_at_fall
  echo "brownout_v = $&brownout_v"
end
if supply_at_rerelease < 0
  echo "rerelease_v = failed"
else
  let rerelease_v = supply_at_rerelease
  echo "rerelease_v = $&rerelease_v"
end
quit
.endc
.end
