# Design failures: tdc, prediv, bench/tdc_sweep.py

Each note: symptom, cause, fix. Hand runs in a scratch folder at tt unless
said; ideal 8-phase taps (pulse sources through tap-like inverters, 15 fF) for
the prediv notes, the real `dco` for the bench notes.

## prediv: counter A settled too late (first cut)
- Symptom: the last A bit settled 0.48 T after ph0 at 1.25 GHz tt and 0.47 T at
  1.5 GHz ff_cold, against 0.4 T; 829 uW at 1.25 GHz.
- Cause: three delays in series: a unit-inverter clock buffer (~120 ps to the
  flops), the TSPC's third stage, and an output inverter driving ~24 fF of
  carry logic, register B and the sampler.
- Fix: the flop's output is its third-stage node (q = not d; each flop takes
  the complement of its next state), the complement comes from a unit
  inverter that is also the keeper's forward half; 2x input inverter and 4x
  clock driver; evaluate and stage-3 stacks at 2x unit (1.68 um was slower and
  drew 20 % more). A settles in 0.29 T at 1.25 GHz tt, 0.28 T at 1.5 GHz
  ff_cold, 369 uW at 640 MHz tt.

## prediv: clear gave A = 63
- Symptom: with the output taken from the third-stage node, the first clear
  (y discharged, precharge blocked) set every bit to 1.
- Cause: y low turns the stage-3 pull-up on; q is that node now.
- Fix: the clear holds x low (MNRX, with MPRX opening stage 1's pull-up), y
  high (MPRY) and q low (MNRQ); nothing fights. Checked at both clock levels,
  with the clock stopped high and low, and released at either level.

## bench: phases predicted from a DCO-only replay drifted
- Symptom: boundary windows planned from a replay of the ring alone missed by
  0.28 ns growing to 1.3 ns over 150 ns at ~490 MHz; edges doubled.
- Cause: the simulated ring period depends on the time step by ~0.5-1 % at
  T/15 (T/70 is still 0.1 % off T/175); the long run, with its extra
  time points, ran 0.8 % faster than the replay, with +-3 ps of step noise a
  cycle.
- Fix: no prediction at all: a behavioural generator (bench/tdc/refgen.spice)
  places every edge on the run's own phase crossings.

## bench: XSPICE counter cost
- Symptom: one adc_bridge/dac_bridge pair on a ring phase doubled the accepted
  time points (1180 vs 531 in 30 ns) and multiplied rejected ones by 27.
- Fix: the generator's counter is analog behavioural (master-slave bistable
  latches); cost of the generator then equal to a plain PWL ref (66 s both).

## bench: behavioural latches stuck between states
- Symptom: the generator stopped after one to three edges; latch nodes sat at
  0.4-0.9.
- Cause: (a) with 10 fF state nodes the time-step control ignored them (the
  charge is below chgtol), so 120 ps steps skipped the counter's transfer and
  it counted two per edge; (b) latch forms with no restoring term held any
  value between 0 and 1; (c) the clear's own reset (via its logical form)
  removed its set condition before it latched, and its timer stopped at the
  threshold.
- Fix: 1 pF state nodes; every latch follows max(set, x > 0.5)(1 - reset)
  (bistable); resets act on the clear's latched form (cl > 0.85) and its
  timer runs on cl > 0.5; sharp steps only for timers against thresholds.

## bench: over its 15-minute budget at ff_cold
- Symptom: the long run timed out (14 min) at ff_cold three times; ~1.6 s a
  simulated ns for dco + prediv + tdc (1100 MOSFETs) on a shared machine,
  ~1.1 s at tt; 40-45 s a run only to expand the netlist.
- Cause: edges spaced by the ring's eighths with wide margins (1.3-1.9 ns an
  edge), idle window margins and settling, two runs (two expansions), and the
  installed ngspice solving with SPARSE unless told.
- Fix: one long run for all eight configurations; each edge kind its own
  phase step; sweep positions at the first sixteenth a ramp can reach;
  arming on the selected phase alone (a second latch waits for a rise that
  began after arming) instead of a guard of T/8; ref held 0.1 ns after 80 %
  and read before the next rise; reltol 3e-3 and `.options klu` (12 % faster
  than SPARSE on this deck).
