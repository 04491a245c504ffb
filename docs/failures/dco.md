# Design failures: dco

Each note: symptom, cause, fix. Runs are hand runs in /tmp/dco at tt unless
said (ngspice 45, sky130A continuous models), or `signoff sim ... dco_tune`.

## 1. Instance `m` on an own subcircuit was ignored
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
  measure again. This belongs in tool-notes (ngspice).

## 2. A subcircuit parameter named `ln`
- Symptom: `Formula() error ... l=ln`, run aborted.
- Cause: `ln` is ngspice's natural-log function.
- Fix: renamed (later removed).

## 3. Common-mode latch after a short `en` low
- Symptom: start from the common-mode latch state (a_k = b_k) with `en` low for
  0.2 ns: the ring stayed latched (a0 = b0 = 1.68 V) for 8 ns.
- Cause: the circuit is symmetric in a and b; only the stop logic breaks the
  symmetry, and with reset devices on two nodes it needs ~4 ns to act.
- Fix: reset devices on all eight nodes (nfet on a0 a2 b1 b3, pfet on b0 b2 a1
  a3, all drivers off while `en` is low); the stop state is reached in < 2 ns.
  The bench holds `en` low for 2 ns after setting the start state (the logic
  holds it low for at least one 25 ns reference cycle).

## 4. Weak cross-coupling at the top bands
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

## 5. Long-channel fine devices act as charge buckets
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

## 6. Fine current devices gated by `en`
- Symptom: ring started 40 ns after `en` (band 31).
- Cause: the long devices' gates (about 25 pF in all) were put on `eni` to stop
  the fine bank with `en`; the `en` buffer took 40 ns to charge them.
- Fix: long-device gates back at VDD (ungated); each fine bit's enable is
  gated by `en` in its own NAND, as the band bits are.

## 7. One-stage LSB bank
- Symptom: with bits 0..4 on both sides of one stage (up to 3.9 units on one
  node), the carries differed by about 2 LSB between the lowest and the
  highest band (analysis of the measured bit weights, band 0 and 31).
- Cause: the worth of current concentrated on one node falls as 1/I_node is
  convex (up to 7 % less at band 0, 1.4 % at band 31).
- Fix: bits 2, 3, 4 are one unit on 1, 2 and 4 different nodes, bits 0 and 1
  share the eighth node: at most one unit a node. Phase error stays below
  one unit's share of a half-stage (about 2.5 % of T/8).

## 8. Sweep benches too slow, first code unsettled
- Symptom: the band sweep ran 8 minutes without finishing; the same code
  measured at the start and the end of a run differed by 0.15 %.
- Cause: the maximum time step was set by the fastest code of the run (330
  steps a cycle at band 0); the first code was measured while the ring was
  still starting.
- Fix: maximum step T/15 of the fastest code with trap's own step control
  (reltol 1e-4 for fine steps, 3e-4 for bands: reltol 1e-3 moved carries by
  0.1 %); 8 ns of warm-up before the first code; 1.5 cycles (>= 2 ns) of
  settling after each step.

## 9. Sub-unit fine bits 0 and 1 depend on the band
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

## 10. Bench time near the 15-minute limit
- Symptom: `dco_tune` took 797-870 s a corner (ff_cold, tt, ss_hot; load
  average about 5 on the 8-core machine).
- Cause: about 530 kit devices, 10-14 ms a time point at reltol 1e-4.
- Fix: band sweep on one period a code after one period of settling (its
  figures need 0.1 %, the code-repeat check shows 0.005 %); start windows of
  5 ns at bands 15 and 31 (20 ns only when that fails) at reltol 3e-4 (the
  start runs size the sweeps and judge the mode, neither needs 1e-4); fine
  steps settle 2 cycles (>= 2 ns) and are measured over 3. Final runs: 638 s
  (tt), 695 s (ss_hot), 709 s (ff_cold), load average 3-5.
