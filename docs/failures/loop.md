# Failures met closing the loop (bench/loop.py, bench/behav.py, spice/behav/, spice/troughtrack.spice)

One note a failure: symptom, cause, fix.

## Behavioural DCO: eight phase oscillators lost their offsets
- Symptom: in the first behavioural closed loop the logic's dPhi jumped by
  7 or 8 eighths every few cycles (a count error of one DCO cycle) and the
  loop limit-cycled at +-0.4 %; a DCO-only check showed ph1 and ph5 never
  toggling, ph2 = ph3 and ph6 = ph7.
- Cause: eight XSPICE `d_osc` instances, one a phase, with `init_phase` set
  to -45k degrees. `d_osc` places its first edges from the initial phase in a
  way that does not keep the offsets (and rejects init_phase outside +-180
  degrees).
- Fix: one `d_osc` at 8 f clocking a four-flop Johnson counter, whose outputs
  and complements are the eight phases: the offsets are T/8 by construction
  (checked: each ph[k] rises k/8 cycle after ph0 to 1e-9 of a cycle).

## Behavioural DCO: "frequency 0 is not positive" at the operating point
- Symptom: each `d_osc` reported an error at t = 0 (not caught by the log
  filter, as the line starts with the instance name).
- Cause: the control is 0 V in the operating point, and the model's table
  mapped 0 V to 0 Hz.
- Fix: the table maps 0 V to 1 kHz (then 1 GHz a volt), so the disabled ring
  idles at a positive frequency.

## Behavioural refbuf: single-bit bridge without brackets
- Symptom: "Missing [, an array connection was expected", no simulation.
- Cause: `adc_bridge`/`dac_bridge` ports are vectors even for one bit.
- Fix: `[in] [din]`.

## DCO band sweep: two ph0 edges in the lowest band
- Symptom: the band sweep failed at band 0 ("2 ph0 edges in 7.0 ns").
- Cause: a 10 ns dwell less 3 ns of settling holds under two cycles at
  342 MHz.
- Fix: 12 ns dwell, 2 ns settling; a frequency needs two edges. The bands far
  from 640 MHz only rank the bands; the start code and the LSB come from
  longer dwells on the chosen band.

## Transistor por: the logic was never reset
- Symptom: with `--transistor por` the logic's fine code was x from t = 0 and
  the run's code log could not be read.
- Cause: the supply was at its full value in the operating point, so the por's
  delay capacitor started charged and por_n started high: no reset edge, and
  the logic's registers stayed x.
- Fix: the loop deck switches the supply on at t = 0 (0 to the corner's value
  in 1 ns), so the operating point is the unpowered circuit; the por then
  releases about 270 ns later at tt. The code log skips the rows before reset.

## Partly swapped deck (prediv, tdc) ran out of time; XSPICE tightens trtol
- Symptom: `bench/behav.py --transistor prediv,tdc` timed out at 30 min with
  62 of 68 reference cycles done; a 400 ns slice of the whole transistor deck
  took 10 min, so the loop bench would have needed about 45 min at one corner.
- Cause: ngspice sets the truncation tolerance trtol to 1 (from 7) whenever
  XSPICE devices are present ("Override trtol ... for xspice 'A' devices").
  A single `adc_bridge` on a DC node was enough to double the time points and
  reject one step in four (3525 points, 940 rejected in 70 ns, against 1554
  and 78 without it); trtol set in `.options` has no effect then.
- Fix: `set xtrtol=7` in the decks' control section. Larger step limits (65 ps)
  and looser reltol gave no further gain: the ring is at its truncation floor.

## Loop deck ran past its budget at tt
- Symptom: the first `signoff sim ... loop --corner tt` timed out in its
  20-minute ngspice limit at 64 of 70 reference edges (DCO measurement 1 min
  50 s before it).
- Cause: the deck ran to a fixed tstop with four spare reference cycles for a
  late por release, and the loop took over at a fixed edge 16 whatever the
  release time; the whole deck costs about 20 s of one core per reference cycle
  once the ring runs.
- Fix: the wrapper raises loop_done half a reference cycle after the run's
  last edge and the deck stops there (`stop when`), the switch comes five
  edges after the por releases, and the band sweep holds each band 8 ns.

## Loop started 1.81 % below target, not 2 %
- Symptom: `loop` at tt: start_error_pct = -1.81 % with the manual code that
  the DCO measurement had found for 627.2 MHz.
- Cause: the simulated ring's frequency depends on the time step (tt, DCO
  alone: -0.5 % from 25 ps to 50 ps). The DCO deck ran at its 50 ps limit,
  while in the whole deck the other blocks' edges cut the steps below that
  limit, so the same code ran 0.2 % faster there.
- Fix: the DCO measurement runs at 45 ps (40 ps overshot: -2.18 % at tt,
  -2.20 % at ss_hot). The loop's own error needs no such match: it is taken
  from the same simulated edges that the loop locks.

## Tap wire loads counted twice
- Symptom: ph0's 10-90 % rise in the whole deck was 221 ps at 640 MHz (tt),
  14 % of the period; reading the cells, spice/dco.spice carries a 15 fF tap
  wire (CT) on every ph output, and spice/troughtrack.spice added another
  15 fF a phase (the DCO measurement deck too).
- Cause: the plan's "taps 15 fF" was placed by both the dco and the top.
- Fix: the top adds no ph load (the dco's CT is the tap wire); the DCO
  measurement deck loads each tap with what it drives in the top besides that
  wire: 5.1 fF a phase (sampler and prediv input or dummy, tdc.spice) and
  5.6 fF more on ph0 (quad clock input). The tt, ss_hot and ff_cold loop runs
  were made again after this fix.

## Loop bench took 41 min at ff_cold
- Symptom: `signoff sim ... loop --corner ff_cold` took 41.5 min (DCO
  measurement 2.5 min, loop 39 min, just inside its 40-minute ngspice limit),
  against 27 min at tt and 23.5 min at ss_hot on the same shared machine.
- Cause: at ff_cold the whole deck took 34 time points a ns and rejected one
  step in four (tt: 22 a ns). Removing the quad, tdc, prediv, refbuf or the
  logic one at a time changed nothing; the DCO alone with only its own 15 fF
  on each tap did the same (2794 points and 780 rejections in 80 ns), while
  the DCO with 15 fF more on each tap did not: the fast, lightly loaded tap
  outputs failed the charge-based truncation test, whose floor (chgtol,
  0.01 pC) sat under their charge. itl4 = 30 and abstol changed nothing.
- Fix: chgtol = 0.1 pC in both loop decks (ring nodes hold about 0.45 pC and
  keep their relative test): an 80 ns slice of the whole deck ran in 58 s
  instead of 101 s at ff_cold, 49 s instead of 86 s at tt, no rejections.
  The ring then runs at the 50 ps step limit in both the DCO deck and the
  loop deck, so both use 50 ps again.
