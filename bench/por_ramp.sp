* por_ramp: troughtrack power-on reset (por): 10 us supply ramp, a 90 mV droop, a brown-out

*---- Include ------------------------------------------------------------------
.include ../spice/por.spice

*---- Options ------------------------------------------------------------------
.options method=trap

*---- Parameters ---------------------------------------------------------------
* vdd is the corner's supply (signoff sets it). The ramp runs 0 -> vdd in 10 us;
* the droop is 90 mV for 1 us with 10 ns edges; the brown-out ramps to 1.0 V
* over 1 us, holds 1 us and returns, to show the re-assert; last the supply
* collapses to 0 V, rests 2 us and comes back in 1 us, to show the re-arm.
.param vdd=1.8
.param droop=0.09
.param t_dr=12u
.param t_bo=15u
.param t_co=20u
.csparam cs_tdr={t_dr}

*---- Sources ------------------------------------------------------------------
Vdd VDD 0 PWL(0 0 10u {vdd} {t_dr} {vdd} {t_dr+10n} {vdd-droop} {t_dr+1.01u} {vdd-droop}
+ {t_dr+1.02u} {vdd} {t_bo} {vdd} {t_bo+1u} 1.0 {t_bo+2u} 1.0 {t_bo+3u} {vdd}
+ {t_co} {vdd} {t_co+0.1u} 0 {t_co+2u} 0 {t_co+3u} {vdd})
Ehalf half 0 VDD 0 0.5

*---- DUT ----------------------------------------------------------------------
Xdut por_n VDD 0 por

*---- Measures -----------------------------------------------------------------
* release: the last rise of por_n through VDD/2 before the droop (a glitch at a
* supply too low to define logic levels would come earlier and is not it).
.meas tran t_rel when v(por_n)=v(half) rise=last from=0 to={t_dr}
.meas tran release_v find v(VDD) when v(por_n)=v(half) rise=last from=0 to={t_dr}
.meas tran t_det when v(xdut.det)=v(half) rise=last from=0 to={t_dr}
.meas tran delay_ns param='1e9*(t_rel-t_det)'
.meas tran static_uw avg par('-1e6*v(VDD)*i(Vdd)') from={t_dr-1u} to={t_dr}
* For review: the supply at which por_n falls on the brown-out (a run where it
* never falls fails here); the highest por_n while VDD is below ~0.5 of its
* final value on the first ramp (logic is not yet alive there, but por_n should
* sit low); after the collapse, the supply at which por_n rises again.
.meas tran brownout_v find v(VDD) when v(por_n)=v(half) fall=1 from={t_bo} to={t_bo+2u}
.meas tran low_supply_max_v max v(por_n) from=0 to=5u
.meas tran rerelease_v find v(VDD) when v(por_n)=v(half) rise=last from={t_co+2u} to={t_co+5u}

*---- Control ------------------------------------------------------------------
* droop_trips counts falls of por_n through VDD/2 from the droop's start to
* 1 us after its end, on the saved points; no event gives 0, never a stale value.
.control
tran 2n 25u
let above = v(por_n) gt v(half)
let n = length(above)
let t1 = cs_tdr
let t2 = cs_tdr + 2.02u
let fell = (above[0,n-2] gt above[1,n-1]) and (time[1,n-1] ge t1) and (time[1,n-1] le t2)
let droop_trips = mean(fell)*length(fell)
echo "droop_trips = $&droop_trips"
quit
.endc
.end
