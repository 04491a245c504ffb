# Design failures

One short note a failure met while designing troughtrack: its symptom, cause and fix.
Each section keeps the notes of one block in the order they were met; the runs
named are `signoff sim signoff/troughtrack.toml BENCH --corner CORNER` or hand
runs of the same decks in a scratch folder, at tt unless a note says otherwise.

A note's figures come from the run that it names. Where a note names no
commit, the history names none either, so its figures are unlabelled, and
each section says before which commit its notes were written. The divider
was drawn, and its extraction simulated in every bench that holds it, from
commit d5ade65 on. Every note outside the section on the drawn divider was
written before that commit, so the TDC, loop and blocks figures in them come
from the divider's schematic.

## DCO (spice/dco.spice, bench/dco_tune.py, since commit 08775fa bench/dcotune.py in blocks)

Each note: symptom, cause, fix. Runs are hand runs in /tmp/dco at tt unless
said (ngspice 45, sky130A continuous models), or `signoff sim ... dco_tune`.
Notes 1 to 10 are from before commit f1c0dba, the first in the history, notes
11 to 15 from before f07e582 and notes 16 and 17 from before e62f818.

### 1. Instance `m` on an own subcircuit was ignored
- Symptom: the first functional dco.spice (with `XA ... dco_tri m=7` and
  `m=2..16` on the coarse bits) ran, but a changed copy ran at 91 MHz instead
  of about 200 MHz. A DC check of one half-stage gave 53 µA of pull-up where
  7 units give 368 µA; `X... dco_tri m=7` at top level gave the current of one
  unit for m = 1, 3 and 7.
- Cause: ngspice 45 here does not reliably apply `m` on the instance line of a
  subcircuit that wraps kit devices (it was honoured in one netlist and not in
  another with the same subcircuit). `m` on the kit device line itself is
  always applied.
- Fix: every multiplier is a subcircuit parameter `n` passed down as `m={n}` on
  the `sky130_fd_pr__*` lines (checked: n = 1, 3, 7, 16 give 1, 3, 7, 16 times
  the unit current, with and without signoff's .spiceinit). The first
  functional file (landed for the TDC and loop decks) had this fault; its
  frequencies are void. Anyone who measured the DCO before the fix must
  measure again.

### 2. A subcircuit parameter named `ln`
- Symptom: `Formula() error ... l=ln`, run aborted.
- Cause: `ln` is ngspice's natural-log function.
- Fix: renamed (later removed).

### 3. Common-mode latch after a short `en` low
- Symptom: start from the common-mode latch state (a_k = b_k) with `en` low for
  0.2 ns: the ring stayed latched (a0 = b0 = 1.68 V) for 8 ns.
- Cause: the circuit is symmetric in a and b; only the stop logic breaks the
  symmetry, and with reset devices on two nodes it needs ~4 ns to act.
- Fix: reset devices on all eight nodes (nfet on a0 a2 b1 b3, pfet on b0 b2 a1
  a3, all drivers off while `en` is low); the stop state is reached in < 2 ns.
  The bench holds `en` low for 2 ns after setting the start state (the logic
  holds it low for at least one 25 ns reference cycle).

### 4. Weak cross-coupling at the top bands
- Symptom: (a) at band 31 the ring fell into the common-mode latch when the
  fine code stepped 512 -> 1023 (ph0 stuck at 1.0-1.8 V); (b) after `en` and
  after each code step the frequency crept by 0.1-0.3 % over 20-25 cycles
  (τ ≈ 6 ns at band 31), also with every fine unit removed.
- Cause: one always-on cross-coupled pair sized for <= 20 % of the band-0
  drive is only 4 % of the drive at band 31; the a and b sides realign slowly
  and a disturbance can tip the ring into the even common-mode loop.
- Fix: tristate cross-coupled pairs enabled with band bits 3 and 4 (1 and 3
  units), so the pair is 14-20 % of the enabled drive at every band. The
  creep is gone (flat to 0.001 % from the 3rd cycle at band 31), band 31 fine
  1023 runs.

### 5. Long-channel fine devices act as charge buckets
- Symptom: fine bits with longer current devices were not weaker: one unit
  with 0.42/12 gave 0.316 MHz, with 0.42/7.2 0.267 MHz, with 0.42/10.4 (one
  stage) about 4x the wanted 1 LSB; the weights also grew with frequency
  (bit 5: 3.3 MHz at band 0, 6.1 MHz at band 31) and the LSBs settled over
  several cycles after a code step.
- Cause: at these frequencies the unit's worth is mostly the charge its long
  device's channel takes from the ring node through the data and enable
  devices each cycle, not its DC current; a longer channel is a larger bucket.
- Fix: weights by replication only: bits 2..9 use one identical unit
  (0.42/0.15 data and enable, two 0.42/7.2 current devices) on 1..128 node
  slots; bits 0 and 1 use one current device and longer data/enable devices
  (l 2.0 and 0.36), trimmed by measurement.

### 6. Fine current devices gated by `en`
- Symptom: ring started 40 ns after `en` (band 31).
- Cause: the long devices' gates (about 25 pF in all) were put on `eni` to stop
  the fine bank with `en`; the `en` buffer took 40 ns to charge them.
- Fix: long-device gates back at VDD (ungated); each fine bit's enable is
  gated by `en` in its own NAND, as the band bits are.

### 7. One-stage LSB bank
- Symptom: with bits 0..4 on both sides of one stage (up to 3.9 units on one
  node), the carries differed by about 2 LSB between the lowest and the
  highest band (analysis of the measured bit weights, band 0 and 31).
- Cause: the worth of current concentrated on one node falls as 1/I_node is
  convex (up to 7 % less at band 0, 1.4 % at band 31).
- Fix: bits 2, 3, 4 are one unit on 1, 2 and 4 different nodes, bits 0 and 1
  share the eighth node: at most one unit a node. Phase error stays below
  one unit's share of a half-stage (about 2.5 % of T/8).

### 8. Sweep benches too slow, first code unsettled
- Symptom: the band sweep ran 8 minutes without finishing; the same code
  measured at the start and the end of a run differed by 0.15 %.
- Cause: the maximum time step was set by the fastest code of the run (330
  steps a cycle at band 0); the first code was measured while the ring was
  still starting.
- Fix: maximum step T/15 of the fastest code with trap's own step control
  (reltol 1e-4 for fine steps, 3e-4 for bands: reltol 1e-3 moved carries by
  0.1 %); 8 ns of warm-up before the first code; 1.5 cycles (>= 2 ns) of
  settling after each step.

### 9. Sub-unit fine bits 0 and 1 depend on the band
- Symptom: bit 0 built as the fine unit with one current device and 1.5-2.0 µm
  data and enable devices was +1 LSB at band 0 but -0.15 to -0.43 MHz (a
  wrong-sign step, -2 to -3 LSB) at band 31 (`dco_tune` ss_hot: fine_step_pct
  0.1075 from the 1 -> 2 step at band 31). With 1.2-1.3 µm it was positive at
  band 31 but 1.4-1.6 LSB at band 0 (tt 0.079 %, ss_hot 0.103 %).
- Cause: the long data device's own channel charge is switched on the ring
  node when the unit is enabled; at the top band that load outweighs the
  unit's current. A weaker unit than about half the fine unit cannot be made
  of minimum-width devices without a long device somewhere (the weight floor
  of one 0.42/7.2 current device with minimum data/enable is 0.56 unit).
- Fix (compromise): data/enable l 1.7 (bit 0) and 0.55 (bit 1), trimmed at
  ss_hot band 0, the corner and band where the LSB is the largest share of
  the period. Bit 0 stays about -2 LSB at band 31 (-0.03 % of the period, a
  wrong-sign step of a third of the row's limit); it is counted in
  `fine_nonmonotonic`. A clean bit 0 needs a unit a quarter of the fine unit,
  i.e. a fine unit four times larger and four times the all-node fine
  capacitance, which the node budget does not allow.

### 10. Bench time near the 15-minute limit
- Symptom: `dco_tune` took 797-870 s a corner (ff_cold, tt, ss_hot; load
  average about 5 on the 8-core machine).
- Cause: about 530 kit devices, 10-14 ms a time point at reltol 1e-4.
- Fix: band sweep on one period a code after one period of settling (its
  figures need 0.1 %, the code-repeat check shows 0.005 %); start windows of
  5 ns at bands 15 and 31 (20 ns only when that fails) at reltol 3e-4 (the
  start runs size the sweeps and judge the mode, neither needs 1e-4); fine
  steps settle 2 cycles (>= 2 ns) and are measured over 3. Final runs: 638 s
  (tt), 695 s (ss_hot), 709 s (ff_cold), load average 3-5.

### 11. Supply tracking 1.45 times the logic at ff_cold
- Symptom: `supply_track` on the first DCO gave a ratio of 1.19 (tt), 1.04
  (ss_hot) and 1.45 (ff_cold) at the 640 MHz code. At ff_cold it climbed from
  1.26 at fine 0 to 1.65 at fine 1023.
- Cause: the ring's devices were not the logic's. The data pfets were regular
  devices at l 0.27, where sky130_fd_sc_hd__inv_1 has an hvt pfet at 0.15. The
  cross-coupled tristate pairs fought every edge, and the fine units'
  0.42/7.2 µm current devices follow the square law, so the ratio rose with the
  fine code.
- Fix: coarse units with an hvt data pfet (l 0.15) behind an lvt enable pfet,
  cross-coupled pairs made of plain inverters, and pull-down-only fine units
  with a short data nfet at the node and the enable at the rail. The ratio was
  then 0.93 to 1.12 at three corners, at the 640 and 320 MHz codes and at fine
  0 and 1023 (`supply_track` at commit d750700,
  `doc/attempts/supply_tracking.md`).

### 12. Shared enables with regular pfets
- Symptom: plain inverters stacked on one shared enable device a stage group
  tracked at 1.26 (tt) and 1.59 (ff_cold), and band 0 ran at 440 MHz at
  ff_cold, above the 282.5 MHz floor.
- Cause: the pfets were still regular devices, so the shared enable only moved
  the problem.
- Fix: dropped in favour of the units of note 11.

### 13. Sub-unit fine bits lose worth at the top bands
- Symptom: `dco_tune` gave a fine DNL of 1.48 (tt), 2.25 (ss_hot) and
  1.88 LSB (ff_cold) at T/50, with no negative step (the CI run of 82b4ed2
  gives the same). At ss_hot bit 0 is worth 1.28 LSB at band 0 but 0.73 at
  band 31.
- Cause: bits 0 to 3 are swapped stacks of minimum and long devices on one
  node. Their DC current ratios hold within 2 %, but on fast edges their worth
  against a whole unit falls as the band rises.
- Fix: none within the node budget. A per-bit trim fitted to the measured
  worths leaves 1.29 LSB at best, so the row `fine_dnl` stays open
  (`doc/attempts/fine_dnl.md`).

### 14. dco_tune time step and run time
- Symptom: at tt, halving the step from T/50 to T/100 moved fine steps by up
  to 0.23 LSB and raised every band frequency by 0.13 to 0.57 %. At T/35 one
  code measured twice differed by 0.91 LSB.
- Cause: trapezoidal integration lags the ring's phase by an error that grows
  with the square of the step.
- Fix: none that fits the time limit. At T/100 the bench took 1993 to 2307 s
  of one thread (commit 317faa5), over the 30 minutes allowed a bench at a
  corner, so CI runs T/50 (1367 to 1524 s of CPU). The blocks bench, which
  now holds these sweeps, takes 634 to 813 s at T/100 (commit 1dcf7c6).
  `make dco-fine` runs it there outside CI, and every row keeps its verdict
  (`doc/convergence.md`, The sweeps at T/100).

### 15. Slow band enables
- Symptom: when band bit 4 turns off, the ring runs fast for three cycles
  (917, 894 and 755 MHz, then 641 MHz against a settled 644.5 MHz).
- Cause: a NAND and an inv_1 drive about 0.5 pF of unit enable gates.
- Fix: the benches drop five cycles after any flip of band bit 3 or 4. The
  logic's band search waits whole reference cycles, so it is not affected.

### 16. Start cases ran twice at the top bands
- Symptom: in the CI run of 611c12f the start cases at bands 23 and 31 failed
  their first window from all_high and common_mode at every corner (and from
  all_low at ss_hot) and ran again with 20 ns windows: 188 s of 1514 at tt,
  267 s of 1644 at ff_cold.
- Cause: the judge needs two whole periods in the fundamental mode, and the
  ring reaches it two periods and 1.6 to 3.6 ns after `en` crosses VDD/2.
  Three periods of about 1 ns end before that.
- Fix: the states after the first open with two measured periods and 4 ns
  (0.8 ns least margin, ss_hot), so no case runs twice. The first state keeps
  three periods of the guess, because its frequencies size the sweeps and pick
  the 640 MHz code.

### 17. Shorter warm-ups and first windows moved the sweep figures
- Symptom: with the first state's windows also at two periods and 4 ns (sized
  from the prior), the band sweeps' warm-up at 4 cycles and the fine sweeps'
  at 16 ns or less, dco_tune took 20 % less CPU, but at ss_hot the 640 MHz
  code moved from fine 501 to 584 (641.9 to 647.6 MHz), and at tt seven fine
  figures moved by 0.10 to 0.17 LSB.
- Cause: the start frequencies, read at the end of a shorter window, moved by
  up to 0.9 % at band 31 (ss_hot). They pick the 640 MHz code and size every
  sweep window, so every sweep measured other cycles. A fresh run of the same
  fine_b31 transient repeats the CI figures to 0.000 LSB, so the moves are not
  scatter.
- Fix: dropped; only the later states' windows changed.

## Predivider, TDC and their bench (spice/prediv.spice, spice/tdc.spice, bench/tdc_sweep.py)

Each note: symptom, cause, fix. Hand runs in a scratch folder at tt unless
said; ideal 8-phase taps (pulse sources through tap-like inverters, 15 fF) for
the prediv notes, the real `dco` for the bench notes. The first six notes are
from before commit f1c0dba, the notes on bunched sweep edges and lossless
lines from before 9dff14d, the next four from before f07e582 and the last two
from before c7276dc (the pruned deck's times from before eadfe8b).

### prediv: counter A settled too late (first cut)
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

### prediv: clear gave A = 63
- Symptom: with the output taken from the third-stage node, the first clear
  (y discharged, precharge blocked) set every bit to 1.
- Cause: y low turns the stage-3 pull-up on; q is that node now.
- Fix: the clear holds x low (MNRX, with MPRX opening stage 1's pull-up), y
  high (MPRY) and q low (MNRQ); nothing fights. Checked at both clock levels,
  with the clock stopped high and low, and released at either level.

### bench: phases predicted from a DCO-only replay drifted
- Symptom: boundary windows planned from a replay of the ring alone missed by
  0.28 ns growing to 1.3 ns over 150 ns at ~490 MHz; edges doubled.
- Cause: the simulated ring period depends on the time step by ~0.5-1 % at
  T/15 (T/70 is still 0.1 % off T/175); the long run, with its extra
  time points, ran 0.8 % faster than the replay, with +-3 ps of step noise a
  cycle.
- Fix: no prediction at all: a behavioural generator (bench/tdc/refgen.spice)
  places every edge on the run's own phase crossings.

### bench: XSPICE counter cost
- Symptom: one adc_bridge/dac_bridge pair on a ring phase doubled the accepted
  time points (1180 vs 531 in 30 ns) and multiplied rejected ones by 27.
- Fix: the generator's counter is analog behavioural (master-slave bistable
  latches); cost of the generator then equal to a plain PWL ref (66 s both).

### bench: behavioural latches stuck between states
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

### bench: over its 15-minute budget at ff_cold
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

### bench: sweep edges bunched; the sweep left sixteenths untested
- Symptom: `tdc_sweep` at tt and ss_hot (signoff sim, 2026-12-20) failed its
  own coverage check: at 640 MHz and the top band the sweep reached 29 of the
  32 sixteenths of two cycles (tt) and 15 of the 16 eighths (ss_hot). In the
  ss_hot run, edges planned at one and the same delay after their phase came
  50 to 185 ps after it; the phases themselves were even to 0.03 of an eighth.
- Cause: the sweep edges were timed by the generator's behavioural timer (a
  latch on the phase crossing, a 1 V/ns integrator, a ramp started at a
  threshold), whose latency followed the time step (up to 80 ps) and the
  latches' 40 ps constants; a late re-arm also pushed some edges a cycle on,
  so the two cycles were filled unevenly.
- Fix: no timer. The sweep edges follow the selected phase's own rise through
  a matched lossless line (an exact delay of T/32 or 3T/32, one line a
  configuration and kind), as the boundary edges follow it through 5 ps of
  RC; the second pass skips one rise of its phase by two latches, not by a
  timed cycle. A top-band check at ss_hot put every edge within 0.13 of a
  sixteenth of its mark (widest gap 1.30 sixteenths, 96 edges, no count
  error; hand run of the bench's own functions, 2026-12-20). What it cost:
  ref then rose with the tap's own edge, 114-369 ps 10-90 % at tt (CI run
  of a194412, 2026-12-20), where the timed ramp was set at the ref_edge
  limit's 150 ps. A sweep at that set edge rate stood on `signoff/pending`
  (`tdc-ref-slope`) until commit c0f3cfb, after commit 4866bfd had passed ref
  through the reference buffer's stages.

### bench: lossless lines stopped the run ("timestep too small")
- Symptom: with the lines in, ngspice aborted at 10 ns, "Timestep too small
  ... trouble with node b.xrst.bo#branch".
- Cause: each line sets a breakpoint at every change of its input's slope
  (REL = ABS = 1 by default), here the selected phase's edges sixteen times
  over, crowding the reset generator's own sharp step.
- Fix: `rel=10 abs=10` on each line: breakpoints only at large slope changes;
  the delayed crossings stay exact (a line is an exact delay whatever its
  breakpoints), and the run completes.

### bench: probes calibrated on a lightly loaded ring landed late
- Symptom: probes aimed 5 ps before each phase's rise landed from 0.5 ps
  before it to 9 ps after it (tt, top band, fine 1023).
- Cause: the calibration ring had lumped tap loads, so it ran 2 % fast and
  placed its phases differently from the ring that carries the TDC,
  predivider and quad.
- Fix: the calibration run carries the long run's own DUT and loads.

### bench: boundary placement does not repeat from run to run
- Symptom: `tdc_sweep` stopped on a misplaced boundary edge at tt (+10.10 ps
  for +5 planned) and at ss_hot (+4.45 ps for -5 planned).
- Cause: an edge's place against its phase's crossing repeats between the
  sweep run and the boundary run only to about 6 ps, as the ring's crossings
  move with the time steps and the samplers kick the taps back.
- Fix: boundary edges are judged by where they land against the run's own
  crossings, and the boundary run is a make target, not part of CI.

### bench: 80 ps steps broke the edge generator
- Symptom: with the step at 80 ps the run was 1.8 times faster but gave none
  of the 24 sweep edges.
- Cause: the generator's state nodes settle with 40 ps time constants.
- Fix: the step stays at 40 ps.

### bench: the tristate DCO's fine step settles over three cycles
- Symptom: the calibration failed with "fewer than three cycles of ph0" on the
  settled DCO, and the earlier bench fell behind its plan at tt.
- Cause: a step from fine 0 to fine 1023 settles in about three cycles.
- Fix: the search waits 4 ns of a 10 ns dwell, the calibration uses the second
  half of 6 cycles, and the long runs wait 3 cycles after each step.

### bench: idle lines slowed the sweep run
- Symptom: the sweep run carried 384 lossless lines (two a train, 24 trains
  a configuration), although only one window's trains are selected at a
  time. The first 30 ns of the tt deck of the CI run of commit 611c12f took
  60.4 s of analysis with the lines and 49.1 s with them removed (4001
  against 3676 Newton iterations).
- Cause: each line adds five equations and is evaluated at every time point,
  busy or not. Gating the tap copies of idle windows to a flat 0 saved
  nothing (first 46 ns: 6656 against 6604 iterations), so the cost lies in
  the lines themselves, not in their breakpoints.
- Fix: lines only for the trains that a window's program visits. The wait
  trains half an eighth late were never visited in the plans of that CI run
  (128 of 192 trains used at tt and ss_hot, 140 at ff_cold). With the pruned
  deck every figure of the CI run came out unchanged at all three corners,
  and the sweep run took 816 s against 875 s for the old deck at tt, the
  two run side by side on the same loaded machine.

### bench: band steps settle no faster than fine steps
- Symptom: a shorter wait after band-only steps looked attractive, with the
  configurations ordered so that the fine code changes once. A hand run of
  the calibration deck at tt (codes of the CI run, nine cycles each, fine 0
  from slow to fast, then fine 1023 from fast to slow) did not support it.
- Cause: band steps settle slowly, most of all those that slow the ring.
  After 31/1023 to 15/1023 the period came within 0.4 % of its final value
  in the fifth cycle and within 0.1 % in the sixth; after 12/0 to 19/0
  within 0.1 % in the fourth. The fine-only step 31/0 to 31/1023 was within
  0.1 % in the second cycle.
- Fix: none. The waits after each code step stay at three cycles. (The sweep
  run later went to two, because its edges follow the taps themselves; see
  `doc/convergence.md`, "TDC bench".)

### bench: the edge generator cost two fifths of the sweep run
- Symptom: at tt (commit 027d9ae, `signoff sim`) the sweep run took 222 s
  of the bench's 295 s, 4.7 ms a Newton iteration, where the calibration
  run, the same DUT without the generator, took 3.3 ms.
- Cause: every behavioural source is evaluated with its derivatives at every
  iteration, busy or not. The generator had 27 master-slave register stages
  of clamped and regenerative expressions and a clamped product for each of
  its 128 trains, most of them idle at any time. On the first 40 ns of the
  tt deck, run by hand side by side, the deck took about 38 s, 29 s with
  the register and the products taken out, and 22 s with no generator.
- Fix: one master-slave counter steps the program, and each state is a
  plain step decode of its count. Each train is the difference of its two
  lines, taken by a linear source. refin is shaped after the selection, as
  the clamped product of the selected train's two lines, so it keeps the
  tap's own edge. The sweep run at tt then took 37372 Newton iterations
  against 45465 and 127 s against 222 s, the two run side by side. The
  register had also held back a pulse that came soon after a step while its
  next stage was still rising: the old deck landed such sweep edges up to
  7 ps late at ss_hot (`ref_delay_ps_min` 332.2 ps, now 324.7 ps).

### bench: the sweep run started from a false operating point
- Symptom: at ff_cold (commit 027d9ae) the sweep run's operating point had
  the DCO's enable buffer at 0.92 V with en low, every tap near mid-supply
  and 0.31 A in the DCO's supply. The log read "Dynamic gmin stepping
  failed", then "True gmin stepping completed". The ring started from there
  at 3.4 ns. With the counter generator the same happened at tt.
- Cause: the sweep deck does not solve directly, where the calibration deck
  does. At ff_cold, with the generator left out and rst_n from a source,
  dynamic gmin stepping found the true state, but with the behavioural reset
  generator it failed too. True gmin stepping then reports success on a
  state that is no solution of the circuit.
- Fix: a `.nodeset` of the eight taps to the ring's stop state (taps 0-3 low,
  4-7 high). With the counter generator the operating point then solves
  directly at tt and ss_hot, in 72 iterations against 1487. With the old
  generator the same `.nodeset` still ended on the false state at tt, so the
  two went in together. At ff_cold the false state remained. Supply sources
  that ramp from 0 V in 50 ps gave the true state there in a hand run, but
  they move the start of every run, so they were not made.
- Second fix (commit d1fc5b3): the long runs carry `.options gminsteps=0`,
  so that ngspice steps the sources, not gmin, where the operating point
  does not solve directly. Only ff_cold takes that path. A `.nodeset` of the
  enable buffer's three nodes beside the taps' did not help (the same false
  state), and a `.ic` of them held those nodes but left the rest at
  mid-supply. `.options rshunt=1e12` also found the true state, but it
  changes the circuit at every corner. The bench now notes the operating
  point and stops on any run whose taps or ref do not start at the stop
  state's rails.

  | corner | solved by | `eni` (en low) | DCO supply at t = 0 | sweep figures |
  |---|---|---|---|---|
  | ff_cold, before | true gmin stepping | 0.918 V | 308 mA | |
  | ff_cold, after | source stepping | 81 nV | 28 nA | moved, 0 of 193 edges |
  | tt, before and after | direct | 0.75 uV | 0.108 uA | unchanged |
  | ss_hot, before and after | direct | 23 uV | 1.03 uA | unchanged |

  The operating points are `op` runs of the sweep decks that `signoff sim
  signoff/troughtrack.toml tdc_sweep --corner C` wrote on commit 3f04bd8,
  with and without the option, and the currents after agree with the notes of
  the bench's own runs on d1fc5b3. Every figure of those runs at tt and
  ss_hot was the same as on 3f04bd8. At ff_cold the ring now starts from the
  stop state, and the figures moved as much as the pairs in
  `doc/convergence.md` ("TDC bench") move between runs of no consequence.

### bench: the boundary plan found no path at ff_cold's top band
- Symptom: `make tdc-boundary` at ff_cold (commit 5d550a9) stopped after the
  sweep run: "1445 MHz: no path to edge 5 of group e within 6 register
  steps". Replayed on the sweep run of commit 3f04bd8 (1442 MHz, band 31,
  fine 1023), the planner stopped at edge 4 and found no path at 8, 10 or
  12 steps either.
- Cause: a step to another train must start after the register has stepped
  on the 247 ps pulse it leaves, and before that train's previous pulse
  could reach the register. At T = 693.5 ps this leaves 547 to 566 ps after
  the pulse left, a window of 19 ps, against 76 ps at fine 0 of the same
  band and 224 ps or more at every other configuration of the three
  corners. The boundary plan's 16 trains and 8 waits then form a graph in
  which some boundary trains cannot be reached from others, whatever the
  depth. Even grids of 2 to 8 waits an eighth did no better, except 6 an
  eighth at 14 steps (82 states).
- Fix (commit b2b01cb): where the search over the window's own trains finds
  no path, the planner makes one. It takes the earliest train of a new
  residue that n equal switches inside the window reach, after the stays on
  the current train that `MIN_SPACING` asks for, and places a wait train at
  each of the n - 1 instants between (`bridge` in `bench/tdc_sweep.py`).
  Every step is checked against the planner's own `successors`. Plans that
  found a path before are unchanged: the other 23 configurations of tt,
  ss_hot and ff_cold, replayed from the same runs, gave the same states, and
  the CI sweep never takes this path. In the replay the window at ff_cold's
  top band took 58 states and 33 ns, against 17 to 33 states and 13 to 26 ns
  elsewhere. In the boundary run of commit ae0bde3 it took 72 states, 53 of
  them on bridges, and every edge was placed (`doc/convergence.md`,
  "Boundary edges").

### bench: a late word voided the crossing run at ff_hot_low
- Symptom: at ff, 125 C, 1.71 V (commit 5d550a9) the sweep gave 0 count
  errors of 193 edges, but q14 settled 640 ps after its edge and 50 ps
  before the bench read the word, inside the 100 ps guard, so the run was
  voided.
- Cause: the edge program fires ref again as soon as `MIN_SPACING` (0.6 ns
  rise to rise) and the register allow, about 0.7 ns apart for the probes
  and at the top band, where the logic captures each word on ref's fall,
  12.5 ns after its rise. q14 samples counter B's lowest bit, and an edge
  close to that bit's change resolves slowly.
- Fix (commit ae0bde3): `tdc_sweep.py --capture` judges the latest settling
  against the logic's capture (`CAPTURE`, 12.5 ns) with the same 100 ps
  guard, and prints the margin as `q_capture_margin_ps_min`. The bench also
  notes which bit settled last, after which edge. The crossing runs use the
  option, and CI keeps the guard against the next edge. Spacing every edge
  1.5 ns apart would have let the bench see each word settle before its next
  edge, but it stretched the ff_cold sweep run from 257 to 410 ns in a
  replay of the planner (1.0 ns: 321 ns). Note that a bit which has not
  begun to move when the next edge comes is seen by neither judgement. On
  ae0bde3 the run at ff_hot_low gave 0 count errors of 193 edges, its latest
  bit (q3) settled 419 ps after its edge, 12.08 ns before the capture, and
  the read margin was 281 ps, so the guard against the next edge held too
  (`doc/crossings.md`).

### bench: the ss_cold crossing passed the 30-minute time-out
- Symptom: at ss, -40 C, 1.71 V the sweep's ngspice run was stopped at 250
  of 308 ns (commit 5d550a9) and at 253 of 306 ns (12b41ac), on a machine
  loaded to 8 or 9.
- Cause: the bench of those commits, on a loaded machine. Its sweep run at
  tt took 816 to 875 s then (note "idle lines slowed the sweep run"),
  against 125 s on commit 27be664, after the cuts of `doc/convergence.md`
  ("TDC bench").
- Fix: none was needed in the circuit. On commit ae0bde3 the sweep run at
  ss_cold took 157 s of ngspice and the whole bench 220 s. Crossing
  runs are outside CI, so `bench/crossing.py` also gives each run of its
  bench a time-out of `--minutes` (120 by default) through
  `TROUGHTRACK_RUN_MINUTES`, which only `tdc_sweep.py` reads. `signoff`
  never sets it, so CI's bound stays 30 minutes a run.

## Quadrature divider, reference buffer, power-on reset, code register (spice/quad.spice, spice/refbuf.spice, spice/por.spice, spice/codereg.spice)

Short notes, one a failure met while designing these three blocks: symptom,
cause, fix. Runs named are `signoff sim` on a private copy of the
configuration with the three [[bench]] entries, or hand runs of the same decks
at the corner named. The first eight notes are from before commit f1c0dba,
the note on the resistor crossing's mismatch from before a24e9c9 and the
others from before a711066. The quad's notes are on its schematic.

### refbuf: hysteresis 0.52 V, not 0.15 V
- Symptom: slow triangle on `in`, tt: thresholds 1.10 V up, 0.59 V down.
- Cause: feedback devices (MNF, MPF) at w/l 0.42/1 against input devices of
  0.42/0.5 are strong enough to hold the source nodes far from the rail.
- Fix: feedback l = 10 and input devices widened (n 0.64, p 1.68, l = 0.5):
  145 mV (ss_hot) to 200 mV (ff_cold), 181 mV at tt.

### por: trips at 0.53 V at ss_hot
- Symptom: por_ramp, ss_hot: release at 0.63 V on the 10 us ramp.
- Cause: the comparator's pull-up was a long pfet with its gate at VSS. Below
  ~0.7 V it is in weak inversion like the detector nfet, and at 125 C the
  nfet's leakage at d = 0.25 V beat it: the comparator flipped on leakage.
- Fix: a poly pull-up (1.2 MOhm xhigh_po): its current has no threshold, so
  at low VDD it always wins. Release then 1.46 to 1.54 V; the divider was
  re-ratioed for 1.3 to 1.45 V.

### por: release delay spread 232 to 414 ns
- Symptom: por_ramp: delay from detector trip to release 232 ns ff_cold, 303 ns tt, 414 ns ss_hot.
- Cause: the kit's resistor and MIM corners move together (res high, cap high
  at ss_hot): RC 359 to 620 ns, 1.73:1.
- Fix: Cd a pfet in accumulation (gate = c, well at VSS): its capacitance moves
  +-3 % over the corners, against +-12 % for MIM. Delay 217 to 244 ns.

### quad: device terminals in the wrong order
- Symptom: quad_mc, tt: no output edges; the initial solution had ckb at 1.33 V.
- Cause: the transmission-gate devices were written source-first (d g s b
  read as s d g): the clock drove the data node.
- Fix: terminal order checked against `d g s b` on every device.

### quad: bank mismatch scaled as one minimum device
- Symptom: quad_mc, tt, 30 samples: iq_deg sigma 0.56 deg, the fall time of
  the 44-unit buffer varying 108 to 151 ps.
- Cause: devices written `m=44` only. The kit draws a device's mismatch from
  `/sqrt(l*w*mult)`, and `mult` defaults to 1, so the whole bank moved as one
  0.42 x 0.15 um device: 6.6 times too much spread, and fully correlated.
- Fix: `m=N mult=N` on every multi-unit device, as the kit's own xschem
  symbols write it.

### quad: duty cycle +0.6 % at tt, +1.1 % at ss_hot
- Symptom: quad_mc nominal: duty_i 50.58 % tt, 51.06 % ss_hot, 50.80 % fs_cold.
- Cause: per-stage delays of flop 1 showed the falling output 36 ps later
  than the rising one at tt; most of it in the slave: s1 rising (the slave
  gate passing a high, 0.84 um devices) was slow, and its slow edge delayed
  the output inverter's pull-down by a further 18 ps.
- Fix: slave gate devices 1.68 um: duty 49.50 % (sf_cold) to 50.39 % (ss_hot).

### Benches: a figure re-measured as "failed", and a wrong maximum
- Symptom: ref_edge: `edge_ps = failed` after a good value; quad_mc: edge_ps
  276 ps while the four edges measured 128 to 148 ps.
- Cause: ngspice in batch mode ran the analysis a second time after the
  control block, and a `.meas param` cannot be re-evaluated; `vecmax` of two
  arguments is not a maximum of two values.
- Fix: `quit` ends each control block; the four edges are composed into one
  vector and its `vecmax` taken.

### por: por_n near VDD/2 below 0.5 V of supply
- Symptom: hand run of a 10 us ramp, ss_hot: por_n 0.39 V at VDD = 0.43 V;
  after a collapse to 0 V and a new ramp, por_n crossed VDD/2 at 0.09 V.
- Cause: the first output inverter (c to cb) had l = 1 devices; below
  threshold the pfet (Vth ~0.9 V long) leaked no more than the nfet, so cb
  and por_n sat near mid-supply.
- Fix: a short pfet (Vth 0.62 V) against an l = 0.5 nfet (0.58 V): cb follows
  VDD at any supply, por_n stays at 0.02 V (tt) to 0.13 V (ss_hot, VDD 0.4 V).
  The threshold moved up, so Cd was trimmed for delays of 219-297 ns.

### por: release moved 0.31 V over the process skews and temperature ends
- Symptom: `por_ramp` by hand released at 1.532 V at ss and -40 C and at
  1.219 V at ff and 125 C, 15-17 mV inside the limits before any mismatch.
- Cause: the detector nfet (0.42/2) tripped in weak inversion, where its Vgs
  falls about 1.3 mV/K, and the process shift added to it.
- Fix: the detector is 16 um long and biased just below its
  zero-temperature-coefficient current (about 0.6 uA); the pull-up resistor's
  negative temperature coefficient takes up the rest. Release was then
  1.33-1.43 V over three corners at both temperature ends with 30 mismatch
  samples (rows `por_release_temp`, `por_hold`), before the divider was
  recentred in the notes below.

### por: por_n followed VDD at ff and 125 C
- Symptom: 0.25 V at 0.32 V of supply.
- Cause: at 125 C a short pfet at Vgs = 0 leaks 6.5 nA while a short nfet at
  Vgs = 0.3 V conducts 3 nA (hand operating point, ff).
- Fix: the device that must stay off in each output stage is 0.5 um long.
  `por_n` then stayed at or below 2.4 % of VDD from 0.2 V of supply up.

### por: the release depended on the delay resistor's load
- Symptom: the detector output crossed mid-supply about 0.1 V of VDD after its
  input did, with the wrong temperature trend.
- Cause: the detector's weak pull-up also drove the 0.6 MOhm delay resistor.
- Fix: a separate inverter drives the delay resistor.

### por: 1.583 V with low-corner resistors at ss and 125 C
- Symptom: a crossing run (`python3 bench/crossing_blocks.py`).
- Cause: the trip current follows the pull-up resistor, whose corner moves the
  release as far as the process does.
- Fix: the divider was recentred (top resistor 42 to 38 um long): 1.544 V
  there and 1.296 V at the opposite crossing. The 6 mV left stood on
  `signoff/pending` (`crossing-por-resistors`) until the next note's fix.

### por: 1.544 V at the resistor crossing, with 6-10 mV of mismatch sigma
- Symptom: the crossing run left 6 mV to 1.55 V at ss, 125 C with low-corner
  resistors, and mismatch put samples over it.
- Cause: the divider sat 45 mV above the middle of the two crossings (1.544
  and 1.296 V).
- Fix: top resistor 38 to 32 um (d = 0.81 VDD): 1.485 and 1.267 V on nominal
  devices, 1.463-1.512 and 1.259-1.281 V over 30 samples, kept as the row
  `por_release_rc` at two corners of its own (`signoff sim ... por_ramp`,
  2026-12-21). Crossing temperature and passives at once still failed: ff at
  125 C and 1.89 V with high-corner resistors released at 1.165-1.197 V
  (the next note).

### por: 1.165 V with fast devices at 125 C and high-corner resistors
- Symptom: `signoff sim ... por_ramp --corner ff_cold_rc_high`, its 125 C
  runs, 30 samples: 1.165-1.197 V against 1.2 V.
- Cause: MND's trip current follows RPU, and at 125 C the resistor corner
  moved the release by 120-150 mV. At 0.42 um width MND's threshold also fell
  further with the process at 125 C than a wider device's does.
- Fix: MND 0.84/16 with RPU halved (0.68 MOhm) and the top divider resistor
  at 38 um: 1.229-1.267 V there, every other por row held, and the case is a
  corner of `por_release_rc` (ff_hot_rc_high). A 27 um2 detector delayed the
  release in `quad_gate`'s 100 ns ramp past its 420 ns (doc/attempts/por_double.md).

### refbuf: 163 ps fall at ss_hot on the real load
- Symptom: `ref_edge` with the `tdc` cell, its route and the logic's clock
  root (about 130 fF) in place of 75 fF.
- Fix: the output stage went from 16/14 to 24/24 units: 128.5 ps at ss_hot.

### quad: duty +0.79 % at ss_hot after junction areas
- Cause: the added drain capacitance slowed the rise through the slave pass gate.
- Fix: slave pass-gate pfet 1.68 to 2.52 um; nominal duty was then
  49.49-50.49 % over the five corners.

### quad_gate: a missing clear was invisible on power-up
- Symptom: a flop of the pair or of the synchroniser left out of the clear
  still gave no early pulse.
- Cause: the simulated ramp from 0 V wakes every flop at 0.
- Fix: the deck adds a 200 ns brown-out to 0.9 V with the divider running and
  `en` falling after `por_n`. The missing clear of the second synchroniser flop
  then gave 2-4 pulses (the planted fault `quad_sync_clear_missed`).

### quad_gate and ref_edge: runs over their time
- Cause: 2-6 ms of device evaluation an iteration at every time point.
- Fix: `quad_gate` runs one divider whose clock is held while `por_n` is low
  (33-43 s a run); `ref_edge` simulates one 5.5 ns edge from the operating
  point (39-45 s).

### codereg: falling output 60 ps after a rising one
- Cause: the inverted clock was one inverter behind the true clock, so the
  slave opened late for a rising bit.
- Fix: the true clock passes a pass gate held on, an inverter's delay.

### codereg: nine bits switching together arrived 16 ps late at ss and -40 C
- Symptom: 21.3 ps of skew in the crossing run.
- Cause: the slave pass gates' charge loaded the shared clock spines.
- Fix: each flop makes its own clock phases from one shared spine: 10.3 ps.
  The case is now the row `codereg_skew_temp`.

### codereg: mismatch skew 18 ps mean at tt
- Symptom: 10 hand mismatch samples, worst 24.3 ps.
- Fix: clock and data-path devices doubled: 10.9 ps mean, 15.6 ps worst.

### ngspice
- `>` and `<` in a control-block `let` are read as redirection: use `gt`, `lt`.
- Vectors of one `tran` plot are not seen after a second `tran`: carry them in
  a `set` list.
- PULSE edges that fall on other sources' breakpoints gave "Timestep too
  small": the delay is offset (20.13 ns).

### quad_gate's 100 ps step read the shortest pulse low
- Symptom: halving the deck's 100 ps step raised `short_pulse` by 0.0089 of
  an output period (56 ps) at tt, and 200 ps moved it by up to 0.006 (runs of
  the deck from `signoff sim`'s folders, commit 027d9ae, nominal devices).
- Cause: with the default truncation control the step follows the local
  error, and the long quiet stretches while por_n holds the clock let it grow
  to the limit, so the enable's edges fell between time points unevenly.
- Fix: `trtol=1` with a 400 ps limit. It holds its pair (400 against 200 ps
  within 0.0006, both within 0.001 of a 50 ps run), for about 6 s more a run.
  In the CI run of 21c0c34 the row read 0.499, 0.4965 and 0.4976.

## Drawn quadrature divider (layout/quad.py, signoff/quad.toml)

Runs are `signoff sim signoff/troughtrack.toml quad_mc` on the extracted quad
(all five corners, 30 samples each unless a note says nominal), or hand runs
of its decks with the extracted netlist edited, 2026-12-21, on the drawing as
it stood before commit af2fbb4 (the notes on the clock spines, the mismatch
spread and the planted fault) or 26b404c (the other two).

### Clock spines five times their wire-load estimate
- Symptom: the first extraction gave duty_i 48.79 % at sf_cold and 49.52 % at
  tt, nominal (the schematic with wire loads: 50.07 % at tt). ckp carried
  39.8 fF and ckb 37.8 fF of wiring against the schematic's 8 fF each.
- Cause: the spines run the row's length past four flops, about 100 um of met2
  and 16 gate columns each, and the next track ran beside them all the way
  (ckp to rst 7.0 fF). ckp then rises later after ckb falls, so the slave
  gate's nfet (on ckp) opens late and the falling s1 that makes the output's
  rising edge comes late. With the two nets' capacitors taken out of the
  extracted deck, duty_i at sf_cold went from 48.79 to 50.42 %.
- Fix: each spine keeps an empty track either side (36-37 fF; duty_i 49.15 %
  at sf_cold, nominal), and the clock split's second inverter (ckb to ckp)
  went from 4 to 6 units. At 8 units duty_q reached 51.47 % at ss_hot (3σ).

### Mismatch spread doubled after extraction
- Symptom: with 30 samples the duty cycle's sigma was 0.30 % at ss_hot and
  0.22 % at sf_cold, against 0.16 and 0.11 % on the schematic in the CI run of
  604116d; duty_i's 3σ reached 48.40 % at sf_cold, under its 48.5 %.
- Cause: the output chain was drawn buffer A first, at the row's end, so the
  flop's output wire o1 ran back over buffer B (16.2 fF against 3 fF
  estimated), and A's output b carried 18.8 fF. Slow edges at those nodes
  turn each inverter's threshold mismatch into more time.
- Fix: the chain is drawn from the pin inwards (B, then A beside the flop) and
  the flop's slots from its output end, the slave node's four slots together
  and the master node's four next: o1 6.0 fF, b 15.4 fF, sigma 0.20 % at
  ss_hot and 0.15 % at sf_cold. With the 6-unit clock split above, every quad
  row held at its five corners (duty 48.79-51.04 %, I/Q spacing
  88.93-91.06 deg, output edge at most 209.3 ps).

### The cross-connect's slow fall dropped a clock cycle
- Symptom: in a trial drawing with one more device on s1, one of 30 samples
  at ss_hot divided by 5 (duty 40.4 %, I/Q spacing 72 deg). It repeats in
  ngspice only with signoff's .spiceinit.
- Cause: l1, flop 1's latch output and flop 2's data input, crosses the
  block past the synchroniser and the clock split (29 fF drawn against 4 fF
  estimated), and only the slave NOR's one-unit nfet pulls it down. At ss_hot
  it reached 10 % of its swing 1257 ps after the clock's rise, 305 ps before
  the next one, and in that sample flop 2's master closed before m1 had
  flipped.
- Fix: the slave NOR's pull-down nfet has 2 units (its gate adds 0.6 fF to
  s1). l1 now reaches 10 % in 541 ps, and flop 2's master settles 546 ps
  before the next rise (416 before). The slowest path left is l1's rise
  through the NOR's series pfets, 340 ps before the next rise at ss_hot,
  nominal. With it every quad row holds at its five corners: duty
  48.75-51.39 %, I/Q spacing 88.85-91.09 deg, output edge at most 209.4 ps
  (`signoff sim signoff/troughtrack.toml quad_mc` at the five corners, on a
  copy of the tree with this drawing, 2026-12-21).

### A glitch on CLK_I in the supply ramp at ff, 125 C, 1.71 V
- Symptom: `make crossing-blocks` (quad_gate at ff_hot_low) counts one early
  pulse: CLK_I rises to 0.52 of VDD at 43 ns into the ramp, with VDD at
  0.73 V, while por_n holds the clear (0.62 of VDD with the 2-unit NOR
  pull-down above). The schematic stayed under half of VDD there.
- Cause: with the clock held low, only the slave keeper's two minimum pfets
  in series pull s1 up through the ramp, now against 11 fF of drawn wire; s1
  lags VDD, and in weak inversion the output chain passes that to the pin.
- Tried: the keeper's pfets at 2 units (glitch 0.34 of VDD) moved
  quad_gate's shortest pulse at ss_cold to 0.436 of a period; 2 units in the
  Johnson pair's flops only put duty_q's 3σ at 51.64 % at ss_hot; a clear
  pull-up on s1 gave one sample at ss_hot that divided by 5 (the note
  above).
- Fix: an nfet on each flop's output node, gated by rst, holds o1 and o2 low
  while the clear is on, so the buffers pass nothing whatever s1 does. The
  case is now a corner of `quad_early_pulses` (ff_hot_low), and the attempts
  are recorded in doc/attempts/quad_powerup.md.

### The clamp's rst track slowed the first cross-connect edge at ss, -40 C
- Symptom: with the output clamp drawn, `quad_mc` at ss, -40 C, 1.71 V
  (`make crossing-blocks`) gave no duty figure: CLK_I's first pulse after en
  was 4.4 ns long, and q rose one clock late.
- Cause: rst now runs the length of each flop (36 fF against 24 fF), and the
  next tracks took 1-2 fF more (d1, l1). The first rise of l1 after en came
  later, and flop 2's minimum master gate let m1 reach only 0.86 V before the
  clock closed it (1.0 V in the former drawing).
- Fix: the master gate's pfet at 0.84 um in every flop. m1 then settles in
  time, and the shortest pulse at ss_cold rose from 0.457 to 0.497 of a
  period.

### The planted synchroniser fault shorted VDD to VSS
- Symptom: with the second synchroniser flop's clear tied to the supplies in
  the drawing too, lvs reported the ports VDD and VSS shorted.
- Cause: the step that starts a tie column inside its rail was applied to
  every terminal on a supply net, so a pfet gate tied to VSS took a column
  down from the VDD rail.
- Fix: only the tie columns beyond the row's ends start in the rails; the
  patched drawing then matches the patched schematic and quad_gate counts
  4 early pulses at tt.

## Reference-rate logic (rtl/, tests/rtl/, bench/logic_tests.sh)

Timing figures are from `bench/logic_sta.sh` (Yosys and OpenSTA, unplaced,
sky130_fd_sc_hd__ss_100C_1v60, 25 ns, derate 1.05 late and 0.95 early) unless a
note says otherwise; they are not a `logic_flow` result. The notes are from
before commit a711066, the note on the serial maximum from before f1c0dba, and
the last three from before e57a8ad or e41bd35.

### Half-cycle path from the falling-edge capture did not fit at the slow corner
- Symptom: with D = 2 the path from the `tdc_q` capture (falling edge) to the
  integrator and `fine` registers needed about 26 ns at the slow library corner
  against 12.5 ns (a hand synthesis with OpenROAD repair, no placement: slack
  -14.1 ns; the first cut needed about 40 ns).
- Cause: D = 2 put the whole update in half a reference cycle: phase decode,
  dPhi and e, two 13 x 12 multiply-adds, two clamps and the delta-sigma add, in
  series.
- Fix: D = 3. The error is registered at n + 1 and the PI filter and the
  delta-sigma take the whole next cycle into the code register. The gains were
  recomputed for the added cycle (g = 0.108 for 1 MHz and 0.0151 for 100 kHz,
  from T(z) = g z^-3 / (1 - z^-1 + g z^-3)).

### Half cycle at -3.7 ns with the decode after the capture
- Symptom: the first D = 3 logic put the decode and the subtraction in series
  in the half cycle after the falling edge.
- Fix: the decode is placed ahead of the falling-edge capture, where the TDC
  word has settled 12 ns earlier, and the wrap of dPhi is taken from the
  subtraction's own borrow. Setup slack was then +0.30 ns.

### Serial maximum in the phase decode
- Symptom: in the first timing estimate, the decode alone took about 13 ns at ss.
- Cause: the decode took the largest window sum by eight compares in a chain.
- Fix: a table of the 256 patterns, built from the rule at elaboration
  (143 cells down to 82), checked against every pattern by
  `test_phase_decode.every_theta_clean`.

### Cell count 4,156 in the first whole logic
- Cause: generic signed multipliers, an enable multiplexer on each flop, and
  parallel arithmetic for computations that run once a search.
- Fix: one serial adder (`rtl/serial_math.sv`) for N_eff, the lock thresholds,
  the calibrated Ki and the clamp headroom; the tabulated decode; gains as a
  4-bit mantissa and a shift; e limited to -8..+7 eighths (6 % at N = 16, more
  than a band step at every corner); Kp in whole fine LSB an eighth. That gave
  2,466 to 2,518 cells, depending on the synthesis script, against the plan's
  2,500.

### Sequencer decisions on the code path (-0.2 ns)
- Cause: count, sum, compare, next state and the `fine_d` multiplexer in series.
- Fix: the sequencer's code is registered, so it reaches the code register one
  edge after the state changes, and every wait was recounted for it.

### Gear select with fanout 14 on the loop path
- Symptom: 1.8 ns from clock to output on the gear select.
- Fix: the selected gains are registered.

### Calibrations every 75 cycles starved the threshold computation
- Symptom: with a DCO whose fine code barely moves the count, the serial adder
  never finished the lock thresholds.
- Fix: a new span waits until a running pass has finished.

### Lock declared at 0.2514 % true error
- Symptom: the model's case `calibration_fails` at ss_hot, with the fine worths
  at 0.02 times nominal: the top of the fine range came within 0.25 % of
  640 MHz and lock was raised.
- Cause: a window sum may read one eighth off the truth at each end.
- Fix: a window is judged good one eighth inside the 0.25 % threshold.

### N_eff took the guardband in adaptive mode
- Found by `test_serial_math.effective_target`; fixed.

### Release overshoot 0.50 % in adaptive mode
- Symptom: `test_loop.clamp_adaptive_droop` and the model's `release_overshoot`
  (0.49-0.51 % at three corners) after a droop ended.
- Cause: the upward clamp allowed 0.49 % of headroom in adaptive mode, and the
  clock rises by that much when the droop ends. The limit is 0.25 %.
- Fix: the headroom in adaptive mode is 0.15 % (the floor stays at 0.1 %).

### Tools
- ABC replaces `{D}` only in its default scripts, so the clock period is
  written into the project's script.
- Yosys `check` needs `read_liberty -lib`.
- Icarus gives `$isunknown` false hits on a concatenation, and a reset declared
  with an initial 0 makes no negedge event, so the reset test drives it from 1.

### Calibration failed at ss_hot on the settled DCO
- Symptom: at ss_hot a cold start at N = 16 locked for good 4.28 µs after
  release, and `clamp_floor_lasting_drop` ended 0.98 % low after 300 µs.
- Cause: the nominal K of 0.036 eighth an LSB (a 180 kHz LSB) was the earlier
  DCO's. The settled DCO's LSB near 640 MHz is 70 kHz at ss_hot, 0.39 of that
  nominal and outside the calibration's window of 0.5 to 2, so the calibration
  failed and the loop ran at 0.39 of its gain. The clamp's H in fine codes,
  worked out from the nominal span, was short by the same factor.
- Fix: the nominal K is 0.020 (41/2048, a 100 kHz LSB), which puts the settled
  DCO at 0.70 (ss_hot), 1.00 (tt) and 1.20 (ff_cold) of it. Ki resets to 5.5
  and 0.75 LSB an eighth (g = 0.110 and 0.0150).

### A droop in fallback searched again and overshot 3.8 % at ss_hot
- Symptom: `row_release_overshoot_fallback_gb7` at ss_hot read 3.78 % after
  the 10 µs droop, with the outputs held 4.95 µs.
- Cause: the settled DCO's fine range at ss_hot (63-72 MHz) cannot hold
  I_ref + H at gb = 7, so the droop pinned the code at 1023 and the watchdog
  searched. The search fitted the band to the low supply, and the clock ran
  9.8 % fast when the droop ended.
- Fix: the watchdog does not count the end zone while the clamp holds I_ref
  frozen (12.0-12.4 µs). Tested by `test_loop.clamp_pinned_droop`.

### The watchdog test counted 15 cycles in the end zone
- Cause: the test counted the codes up to the edge before the hold, but the
  sequencer judges at each edge the code that ran in the cycle ending there, so
  its 16th cycle in the zone is the hold's own edge. With the plant's step at
  the new nominal the code ran straight into the zone and the count was 15.
- Fix: the test counts up to the hold's edge and asks for exactly 16 cycles.

### Without port buffers the code outputs missed setup after routing
- Symptom: the stock flow with `DONT_BUFFER_PORTS=1` on commit 0d0ffd0 missed
  setup by 0.74 ns at the slow corner on `band_d` and `fine_d` (hand run of the
  flow, timed with `bench/flow/sta.tcl`).
- Cause: without a port buffer the small cells that end the half-cycle path
  drive the 22 fF of each code output themselves.
- Fix: the port buffers stay (doc/attempts/logic_cells_1.md).

### logic_flow found two loaded nets without parasitics after a clock-tree change
- Symptom: `logic_flow` stopped with "2 loaded nets have no parasitics" when
  the clock tree of commit 6ab685e was first run on the bench of commit 0d0ffd0.
- Cause: that layout holds one antenna diode. The flow's `6_final.v` leaves
  diodes out, but `6_final.spef` keeps the diode's pin on its net, so OpenSTA
  read the net only in part.
- Fix: the bench writes its own netlist from `6_final.odb` with every cell but
  fill, taps and decaps, and times, simulates and powers that one.

## Closed loop (bench/loop.py, bench/behav.py, spice/behav/, spice/troughtrack.spice)

One note a failure: symptom, cause, fix. The first ten notes are from before
commit f1c0dba, the next two from before 070f195, the note on the tap loads
from before cbb2f29 and the others from before 8dcee34 (the preset's last
form from before 4770469), all on the divider's schematic.

### Behavioural DCO: eight phase oscillators lost their offsets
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

### Behavioural DCO: "frequency 0 is not positive" at the operating point
- Symptom: each `d_osc` reported an error at t = 0 (not caught by the log
  filter, as the line starts with the instance name).
- Cause: the control is 0 V in the operating point, and the model's table
  mapped 0 V to 0 Hz.
- Fix: the table maps 0 V to 1 kHz (then 1 GHz a volt), so the disabled ring
  idles at a positive frequency.

### Behavioural refbuf: single-bit bridge without brackets
- Symptom: "Missing [, an array connection was expected", no simulation.
- Cause: `adc_bridge`/`dac_bridge` ports are vectors even for one bit.
- Fix: `[in] [din]`.

### DCO band sweep: two ph0 edges in the lowest band
- Symptom: the band sweep failed at band 0 ("2 ph0 edges in 7.0 ns").
- Cause: a 10 ns dwell less 3 ns of settling holds under two cycles at
  342 MHz.
- Fix: 12 ns dwell, 2 ns settling; a frequency needs two edges. The bands far
  from 640 MHz only rank the bands; the start code and the LSB come from
  longer dwells on the chosen band.

### Transistor por: the logic was never reset
- Symptom: with `--transistor por` the logic's fine code was x from t = 0 and
  the run's code log could not be read.
- Cause: the supply was at its full value in the operating point, so the por's
  delay capacitor started charged and por_n started high: no reset edge, and
  the logic's registers stayed x.
- Fix: the loop deck switches the supply on at t = 0 (0 to the corner's value
  in 1 ns), so the operating point is the unpowered circuit; the por then
  releases about 270 ns later at tt. The code log skips the rows before reset.

### Partly swapped deck (prediv, tdc) ran out of time; XSPICE tightens trtol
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

### Loop deck ran past its budget at tt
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

### Loop started 1.81 % below target, not 2 %
- Symptom: `loop` at tt: start_error_pct = -1.81 % with the manual code that
  the DCO measurement had found for 627.2 MHz.
- Cause: the simulated ring's frequency depends on the time step (tt, DCO
  alone: -0.5 % from 25 ps to 50 ps). The DCO deck ran at its 50 ps limit,
  while in the whole deck the other blocks' edges cut the steps below that
  limit, so the same code ran 0.2 % faster there.
- Fix: the DCO measurement runs at 45 ps (40 ps overshot: -2.18 % at tt,
  -2.20 % at ss_hot). The loop's own error needs no such match: it is taken
  from the same simulated edges that the loop locks.

### Tap wire loads counted twice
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

### Loop bench took 41 min at ff_cold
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

### Loop started 1.56-1.73 % below target with the 50 ps DCO deck
- Symptom: after the chgtol fix, with both decks at 50 ps, `loop` started at
  -1.73 % at tt and -1.56 % at ff_cold (signoff sim, 2026-12-20), where the
  specification's closed-loop run starts 2 % off target.
- Cause: the whole deck still cuts a tenth of its steps to 22-25 ps at the
  other blocks' edges (ff_cold: median step 50 ps, 10th percentile 25 ps,
  from the run's own time points), which runs the same code 0.27-0.44 %
  faster than the DCO deck does.
- Fix: the DCO deck aims 0.35 % lower (`DECK_BIAS` in
  `bench/loop/closedloop.py`); each run prints `start_error_pct` from its own
  edges. The behavioural deck aims without it. In the CI run of 2026-12-20
  (commit a194412) the loop started at -2.47 % (tt), -2.30 % (ss_hot) and
  -2.29 % (ff_cold): the code found by the DCO deck itself scatters by
  0.2-0.4 % from run to run with the alignment of 50 ps steps to the ring's
  edges (tt found fine 404 for 627.2 MHz in one run, 377 for 625.0 MHz in the
  next, 27 codes for a 13-code move), so the start lies 0.3-0.5 % beyond 2 %,
  the harder side; not tuned further.

### Loop bench near its limit at ff_cold on a loaded machine
- Symptom: `loop` at ff_cold took 41.5 min (closed loop 39 min of its
  40-minute ngspice limit) beside five other runs, tt 24 min, though the
  ff_cold deck has only 6 % more time points than tt's (34208 against 32156).
- Cause: each time point costs more at ff_cold (72 against 41 ms under that
  load); reltol 2e-3 or 3e-3, trtol 10 and itl4 20 each changed a 400 ns
  slice by under 5 % (hand runs, four at once, 2026-12-20), and a larger step
  limit would move the ring's simulated frequency (0.5 % from 25 to 50 ps).
- Fix: none in the deck then; the closed loop's ngspice limit was raised to
  52 min and the bench's to 58, so that the CI run, which holds eight runs at
  once, did not time out. signoff starts the loop's ff_cold run only when a
  core frees (after `dco_tune` at tt, about 12 min in); in the CI run of
  a194412 (2026-12-20) it then took 31 min and CI 45 min (2707 s). The `loop`
  bench now runs a pair of shorter runs in CI, and the whole transistor run is
  `make loop-all`.

### DCO measurement: start code read before the ring had settled
- Symptom: the loop bench's own check failed in `dco_lsb`: the frequency
  moved 1.2 LSB between the halves of a code's 10 ns window (tt, band 14).
- Cause: after `en` rises the ring's period creeps for over 10 ns (1599.9 ps
  at 4 ns, 1590.9 ps at 16 ns), while a 64-code step settles within one period.
- Fix: a warm-up window at the same code before the code is read; the halves
  of every window read for the LSB must agree within 0.25 LSB.

### DCO measurement: the settled DCO crept past its warm-up at ss_hot
- Symptom: `loop` at ss_hot failed in `dco_lsb` (the halves differed by
  1.37 LSB), while tt passed.
- Cause: the ring's period still fell 0.5 ps from 11 to 18 ns after `en`
  (band 30), and the LSB there is 70 kHz against 103 kHz at tt.
- Fix: two 9 ns warm-up windows before the code is read, also in the
  convergence pair, about 25 s more a corner.

### Loop deck: SPARSE 1.3 solver
- Symptom: the whole deck took 110 s for a 40 ns slice at tt.
- Cause: this ngspice build solves with SPARSE 1.3 unless told otherwise.
- Fix: `.options klu` in the loop decks, after which the slice took 60 s.

### Behavioural settling run held at an 18 ps step
- Symptom: the behavioural settling run took 360-408 s at tt.
- Cause: the behavioural DCO passed its taps to the TDC and predivider through
  analog bridges, whose edges cut the step to 18 ps.
- Fix: ph1 to ph7 stay digital nodes inside the behavioural core, and the code
  register, refbuf and por are behavioural in that run too, so it takes 17 s.
  The ten transistor cycles check the transistor forms.

### Code register preset did not hold
- Symptom: the ring started at the code register's operating-point code, and
  the first TDC sample was taken while the ring was still starting (one count
  error at tt).
- Cause: the `.ic` preset was set on the register's outputs alone. Each slave
  latch kept its own operating-point state and drove its output back.
- Fix: the loop took the preset code at the first reference edge and switched
  to fallback at edge 3, and the bench counted TDC samples from the second edge
  after checking that the ring's periods had settled within 2 %. That cost a
  reference cycle of the ten-cycle transistor run (about 60 s at tt). The
  preset now sets each slave latch (`s1`, `sl`) with the output, and it holds:
  the ten-cycle run starts at its code, the first edge reloads the same code,
  and the switch comes at edge 2. The ring check and the TDC count start at
  the edge ahead of the switch.

### Start code corrected by a fixed offset
- Symptom: the start code came from the DCO deck at 50 ps, with a fixed 0.35 %
  offset for the whole deck's finer steps.
- Cause: the ring's simulated frequency depends on the step (tt: -0.69 % at
  50 ps, -0.17 % at 25 ps, -0.04 % at 12.5 ps against the next finer step).
- Fix: the offset is gone. Codes are read at 6.25 ps, where halving the step
  moves the frequency by 0.35-0.49 LSB (`doc/convergence.md`), and each run
  prints its start error from its own edges.

### Tap loads at a 10 ps step
- Symptom: `tap_loads` at a 10 ps step (tt) gave 13.03 fF on ph0 and 5.13 fF
  on the other taps, against 12.97 and 5.10 fF at 5 ps.
- Cause: the charge that the TDC samplers and the predivider draw over a tap
  edge is integrated on the step, and 10 ps is too coarse for it.
- Fix: the 5 ps step stays (`doc/convergence.md`, "Windows of
  the loop bench"), and the run ends at 8 ns, after its last measure.

## Blocks bench and fits (bench/blocks.py, bench/make_fits.py)

The first six notes are from before commit f07e582 and the last three from
before e62f818, all on the divider's schematic.

### Calibration took band 15, fine 1023 as 891 MHz
- Symptom: the DCO fit failed with "window holds 2 edges, 3 needed" at a code
  that runs at 644 MHz.
- Cause: a band step that turns band bit 4 off runs fast for three cycles
  (DCO note 15), and the calibration dropped only one.
- Fix: five cycles are dropped after any flip of band bit 3 or 4, and the last
  dropped cycle of every large step is printed (0.016 % at tt).

### A bit worth nothing failed the bench
- Symptom: with bit 8 on bit 7's enable (the planted fault), band 0 at fine 256
  ran at 182 MHz against an estimate of 203 MHz, so its window was short.
- Fix: every bit window holds 1.1 times fine 0's period.

### Carry term off by 15 % at 50 steps a cycle
- Symptom: the convergence pair moved it from 0.096 to 0.081 ps a ps.
- Cause: it is a difference of two edge shifts of about 10 ps. Alone at band
  17 it read 0.081, 0.092 and 0.095 at 50, 100 and 200 steps a cycle.
- Fix: the carry runs on its own at 100 steps a cycle.

### One case that could not run voided every row
- Cause: the bench exited non-zero whenever a model case failed to run.
- Fix: rows with a figure are printed and judged, and rows without one are
  left unprinted, so signoff reports them as not measured.

### Model cases stopped at ff_cold
- Symptom: every model case failed to start with the ff_cold fit.
- Cause: the harness released reset `tdc_settle_ps` before a rising edge and
  then waited `tdc_settle_ps` less 200 ps, a negative time when the TDC settles
  in 181.7 ps.
- Fix: reset is released before the next code read in every case.

### Bench near its time limit
- Symptom: 27.5 minutes at tt, 18 to 19 minutes at ss_hot and ff_cold.
- Cause: the settled DCO costs about 30 ms a time step, and the fit needs
  about 600 DCO cycles at 50 steps or more a cycle. Looser reltol or other
  solver options saved less than 15 %.
- Fix: none yet. The bench prints `run_time_s`.

### Shorter settling moved the bit references
- Symptom: with one cycle dropped after a fine step of 512 LSB or more (was
  three) and three after a flip of band bit 3 alone (was five), the DCO runs
  took 4 % fewer steps at tt, but the bit worths at band 31 rose by 0.07 to
  0.56 LSB and seven bit figures moved by more than 0.3 LSB.
- Cause: the second cycle after a full fine step is within 0.015 % of the
  settled period at all three corners (CI run of 611c12f), but 0.015 % is
  1.5 LSB at band 31.
- Fix: dropped; the settle counts stay.

### Transients in one ngspice run are not repeats
- Symptom: the seven DCO runs and the carry in one ngspice process (each
  later transient from altered PWL sources) saved about 8.5 s of circuit setup
  a run, but moved the carry term by 0.007 to 0.011 ps a ps. The dco6
  transient alone, run second after dco5 in one process, moved band-0 bit
  worths by up to 0.37 LSB against its own run.
- Cause: the edges of the two runs agree within 1 fs for 76 ns, then part
  after a code step by up to 3 ps, so the step control took another path.
- Fix: dropped; every DCO run keeps its own process.

### Kicks at 100 steps a cycle
- Symptom: at T/100 the ring kicks took 5536 time steps against 10605 and the
  divider kicks 38602 against 64918, but the divider's period jitter rose from
  0.2098 to 0.2692 ps, its reference scatter from 1.3 to 42 fs, the flicker
  part fell by 6 % and the doubled kicks' linearity went from 5.4 to 30 %
  (that run also had the shorter settling above, so its top code was fine
  586, not 595).
- Fix: dropped; kicks stay at T/200.

### The fine_loop bench read a wrong-sign step at the major carry
- Symptom: fine 512 read 2.8 LSB below fine 511 at tt, band 17 (`signoff sim
  signoff/troughtrack.toml fine_loop --corner tt` with the codes in code
  order), with a scatter of 0.53 ps over its two cycles against 0.09 ps at
  most elsewhere.
- Cause: the codes ran in code order, so 512 followed 511. That step moves
  the code by one but switches all ten bits, and settle_after drops no cycle
  for it.
- Fix: the single bits run first, each after the bit below, then the carry
  codes, each after the one below, so a step that settle_after rates as
  small switches two bits at most.
  Fine 512 then read 1.7 LSB above 511, with a scatter of 0.04 ps.

### The bit-8 slip left 640 MHz unreachable and was no catch
- Symptom: in the CI run of a90911a the planted fault dco_bit8_on_bit7 (fine
  bit 8's units on bit 7's enable) moved `bw_manual_exit` to 666 kHz at
  ss_hot, but signoff did not count it as caught.
- Cause: the slip empties codes 256-383, and at ff_cold the 640 MHz code lies
  at fine 318 of band 9, inside them. No code reaches 640 MHz, the loop does
  not lock, `fine_loop` exits non-zero, and a row that errors at one corner
  is no catch, whatever another corner reads.
- Fix: a second slip of the fine bank, bit 9 with three units in place of
  four (dco_bit9_three_units), steps back at the major carry without leaving
  a frequency unreachable, and is caught at tt and ss_hot (3514 and 654 kHz
  in the CI run of 21c0c34). Aimed at `bw_adaptive` in the `blocks` bench,
  the bit-8 slip first stopped the DCO sweeps ("band 0 fine 256 gave 3 whole
  cycles in its window, 4 expected" at ff_cold), since each window is planned
  from the code's estimate. The sweeps now measure such a code over the
  cycles it has (at least half the planned ones), and the slip was caught in
  the CI run of f688315. Signoff reruns a fault's corners one after another,
  though, and the three `blocks` runs took 26 minutes at the end of CI, so
  the slip is aimed at `fine_loop` again and listed in `signoff/pending`.

## Model and closed-loop tests (model/, tests/loop/)

The notes are from before commit a711066, and the last four from before
e57a8ad or e41bd35.

### Every loop case after the first failed at once
- Symptom: negative timer delays in all but the first cocotb case.
- Cause: the harness counted edges and supply times from simulation time 0.
- Fix: they are counted from the time each case starts.

### Bandwidth: a swapped step sign passed
- Cause: the DC-gain check read |H(0)|.
- Fix: it checks the signed sum of the impulse response; the ends are averaged
  over 32 cycles so that one cycle's noise does not set the DC gain.

### Bandwidth: TARGET steps read a DC gain of zero
- Cause: steps up from 16.0 were clamped to 16.0.
- Fix: the steps go down from 16.0 and back.

### Bandwidth: adaptive steps read the 1 MHz gear (369-1431 kHz)
- Cause: the logic slews every change of N_eff in the 1 MHz gear, so a TARGET
  step never reaches the 100 kHz gear.
- Fix: the adaptive bandwidth comes from steps of the DCO's own frequency,
  read as T = 1 - S.

### Bandwidth: one-LSB steps read 1.5-2.3 MHz in fallback
- Cause: one LSB of N is one TDC step in 8 cycles, so the 1 MHz gear answers
  in single quantised jumps.
- Fix: the row takes 4-LSB TARGET steps. A loop of g = 0.108 at D = 3 outside
  the RTL gives 1001 kHz linear, 1528 kHz quantised at one LSB and 980-1050 kHz
  at 2-16 LSB. The one-LSB figure is printed for review
  (`bw_fallback_one_lsb_khz`).

### Jitter: the carry part read 0 ps over 113 crossings
- Cause: it was the difference of two runs' rms, which run-to-run scatter
  swamped.
- Fix: the model records each random and carry shift and sums them an output
  period at a time.

### The latency case saw no code change
- Cause: a phase retard asks for a higher code, which the clamp's 0.1 % floor
  held back.
- Fix: the case uses a phase advance.

### Manual to adaptive failed calibration at 0.63 times the gain
- Cause: 0.63 of the fit's own gain was 0.47 of the logic's nominal K, because
  the first fit's LSB was already 0.74 of nominal.
- Fix: the cases scale the fits to 0.63 and 1.37 of the logic's nominal K.

### The settled DCO's major carry stepped down 15-44 LSB in the model
- Cause: the model added the fitted single-bit worths, scaled so that they sum
  to the span. Each worth is measured alone from code 0, and the settled DCO's
  fine code is compressive (the worths sum to 1.07-1.19 spans), so the scaled
  bits put f(511) above f(512). `dco_tune` finds no wrong-sign step.
- Fix: the model draws f(code) linearly through f(0), each f(2^k) and f(1023).
  The DNL of the low bits (within 2.25 LSB in `dco_tune`) is left out.

### The model refused a faulty DCO's fit
- Symptom: with bit 8's fine units on bit 7's enable (the planted fault), the
  blocks bench's model stopped on every case (band 16: the fine curve through
  the single-bit worths is not monotonic), so the fault showed only as rows
  with no figure.
- Cause: a line through f(0), each f(2^k) and f(1023) cannot hold a wrong-sign
  step, so the model refused curves that had one.
- Fix: fits carry the carry codes 2^k - 1 as well, and the model builds each
  code from its set bits' worths, scaled at each carry to the measured
  compression (`model/dco.py`, `fine_offsets`). It is exact at every measured
  code, so the slip is a step of 511 codes' worth in the model too.

### forced_saturation saw no retry at ss_hot
- Cause: 640 MHz lies in the top band at ss_hot, so the search on the low
  supply picks the right band, and the supply stepped up 2 µs after release,
  when the fine code had been pinned for only 4 cycles.
- Fix: the supply steps up once the watchdog has retried, or after 10 µs.

### calibration_fails ran its outputs at tt on the settled DCO
- Cause: the case took for granted that a DCO at 0.02 of its gain cannot
  lock, but at tt 640 MHz lies inside one band's 3 MHz fine range, and after
  `cal_fail` the loop locked on its windows (0.028 % off), as it should.
- Fix: the case asks that the outputs stay held until the first lock, with no
  false lock. `calibration_fails_out_of_reach` keeps a target that no code
  reaches.

### Two model tests held only for the provisional tt fit
- Cause: `test_bit_worths_add` asked for binary bit worths, and
  `test_frequency_offset_step` judged the phase over the period that straddles
  the change with a tolerance that the provisional fit's period happened to
  meet.
- Fix: the first test runs on a fit with binary worths; the second checks the
  straddling edge exactly and the phase after it.

## Sizing sweeps (sizing/)

These notes are from before commit f1c0dba, the first in the history.

- Unit ring with a cross-coupled inverter of L = 1 µm (to make it ≈ 0.25 of the
  unit's drive): 277 MHz at tt, its ≈ 12 fF gate outweighing the 10 fF wire.
  Cause: a long cc device's gate area. Fix: 0.42/0.5 µm on both sides (≈ 3.6 fF).
- Input capacitance first came out 1.4–2.2 fF scattered over fan-out for the
  same cell. Cause: the charge integral subtracted the current's last sample as
  DC, and trap integration rings on a voltage source's current. Fix: plain
  integral (the gate draws no DC); the input charge is then the same at every
  fan-out (1.84 fF for inv_u, as it must be over a complete edge).
- Disabled fine-unit output capacitance came out non-monotonic in L (5–7 fF).
  Cause: the same DC subtraction over a window in which the long channel was
  still charging. Fix: plain integrals over two stated windows (0.78 ns, a half
  period at 640 MHz, and 2.9 ns).

