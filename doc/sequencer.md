# Sequencer, upward clamp and gain calibration: the rules they are built to

These parts of the logic are not built yet (issue 2 built the phase decode, the
PI filter, the ΔΣ and a minimal manual/loop control; `rtl/troughtrack_logic.sv`
leaves their places). This is their description: the plan of
`../shared/architecture.md` ("Loop (R3)", "Sequencer (R9)", "Lock detect (R2)",
"Registers (R1)") with the rules that the second review of the plan (issue 4)
added. Each rule names the case it answers; each case stands on
`signoff/pending` until a test shows it answered, and `docs/review.md` lists
them.

## Start-up and search (R9)
reset → settle (two 16-cycle counts 8 cycles apart agree within 0.25 %) → band
search (5 binary steps at N_eff, probe at ½ of the fine range) → gain
calibration → acquire in the 1 MHz gear → lock → bumpless shift (integrator
kept) to the selected mode's gear. Watchdog: the fine code within 1/16 of an
end for 16 cycles, or no lock 64 cycles into acquisition, re-runs search and
calibration; retries are counted in STATUS.

- **Outputs held through every search (issue 4, case 1).** Before any band
  search or gain calibration — the first, a watchdog's, or one after a large
  TARGET change — `quad_en` falls and the sequencer waits until the quadrature
  divider reports both outputs stopped (its `en` acts between whole pulses and
  is synchronised by two flops, so this is a fixed count of DCO cycles, met by
  waiting whole reference cycles). `quad_en` rises again only at lock. The
  first probe of a search (band 16, fine at ½) can run the DCO at ≈ 850 MHz at
  tt, which the fabric must never see. Test: a cocotb case that locks, moves
  the model supply so the watchdog fires, and checks that `quad_en` is low
  from before the first probe until the next lock.

- **Gain valid (issue 4, case 6).** A `gain_valid` flag is cleared by reset and
  set by a completed calibration. Leaving manual mode with `gain_valid` clear
  runs calibration first, with the outputs held; with it set, the integrator is
  preloaded with the manual code as now. Test: reset, select manual, then
  adaptive: calibration runs, and the model's bandwidth rows hold at a corner
  where K is 37 % low. The closed-loop run of the `loop` bench already
  programs Ki from the gain it measures on this corner's DCO (`bench/loop.py`),
  so it is in the 1 MHz gear at every corner.

## Upward clamp (R10)
While locked, I may exceed I_ref (a copy of I averaged with τ ≈ 13 µs) by at
most H: the guardband in fallback, 0.5 % in adaptive.

- **Clamp through a droop's loss of lock (issue 4, case 3).** The clamp stays
  on when lock is lost during a droop (loss of lock with the clamp acting),
  and I_ref is frozen for at least 10 µs once the clamp acts, so a long droop
  does not raise I_ref towards the clamped I. Test: `release_overshoot` in the
  model at small, middle and large guardbands (gb = 3, 7, 15), 1 µs and 10 µs
  droops.

- **A floor on H (issue 4, case 4).** H is at least ≈ 0.1 % (in fallback with
  GUARD = 0 too), so I_ref can rise after a lasting supply drop or a raised
  TARGET; release overshoot then stays below 0.25 %. Test: model and cocotb,
  fallback gb = 0, locked, then a lasting 15 mV supply drop: the clock returns
  to within 0.25 % of target.

## Fallback range at the lowest target (issue 4, case 2)
At ff_cold, fallback, N = 8 and gb = 15/128, the DCO must run at 282 MHz with
the fine code outside the watchdog's end zone (1/16 of the range). The DCO's
floor is designed for it (`spice/dco.spice`; the project's own row
`fallback_floor` in `signoff/troughtrack.toml` asks of `dco_tune`'s
`floor_headroom_codes`, the fine codes of band 0 that lie below 282.5 MHz, at
least 64: the end zone is 1/16 of 1024 codes).
Test still to come with the sequencer: fallback lock at N = 8, gb = 15/128, at
ff_cold in the model.

## Fine-code skew at the major carry (issue 4, case 5)
The fine bits come from routed logic. Rule: re-register `fine[9:0]` in matched
flops beside the DCO, with arrival skew (rise against fall included) of at most
20 ps, and add the transistor-measured carry glitch (511 ↔ 512 with the
measured skew) to the model's period jitter. Not built yet: the retiming flops
and the jitter term stand on `signoff/pending`.

Measured (`bench/fine_skew.py`, `signoff sim signoff/troughtrack.toml
fine_skew --corner tt`, 2026-12-20, band 15 at 650.7 MHz): with bit 9 late by
100 ps at the 511 → 512 step, every later edge of the ring moves by +13.4 ps
(−11.8 ps at 512 → 511); by 20 ps, +2.7 ps (−2.4 ps): 0.126 ps of edge
shift a ps of skew. At the rule's 20 ps, a dither toggling the carry once a
reference cycle moves one output period in four by about 2.7 ps, about
1.3 ps rms, inside the 2 ps that the plan budgets for dither; at 100 ps it
would take the whole 6 ps limit.
