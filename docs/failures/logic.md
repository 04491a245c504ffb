# Failures met in the reference-rate logic (rtl/, tests/rtl/, bench/logic_tests.sh)

One note a failure: symptom, cause, fix. Timing figures below are hand estimates
(Yosys synthesis of rtl/, then OpenROAD `repair_design` and `repair_timing` with
no placement and near-zero wire RC, 40 MHz clock, 1 ns input delay on `tdc_q`),
run on 2026-12-20; they are not a `logic_flow` result.

## Half-cycle path from the falling-edge capture does not fit at the slow corner (open)
- Symptom: the path from the `tdc_q` capture (falling edge, R8) to the integrator
  and `fine` registers (next rising edge) needs about 26 ns in
  sky130_fd_sc_hd__ss_100C_1v60 against 12.5 ns (slack -14.1 ns; Yosys `-booth`
  with Kogge-Stone adders). With tt_025C_1v80 the slack is -0.9 ns. The first cut
  needed about 40 ns at ss (ORFS synthesis, slack -37.7 ns).
- Cause: D = 2 puts the whole update in half a reference cycle: phase decode,
  dPhi and e, two 13 x 12 multiply-adds, two clamps and the delta-sigma add, in
  series.
- Fix so far: the arithmetic is rearranged without changing a result (see
  `rtl/pi_filter.sv`): e's three fraction bits are N_eff's, so rounding becomes a
  static term; the registered and static sums are made a whole cycle early; the
  code word is clamp(I[n-1] + Ki*e + Kp*e), equal to clamp(I[n] + Kp*e) because
  both terms share e's sign, so it no longer waits for the integrator's clamp;
  the multiply-adds take a 10-bit e. This took the ss path from about 40 ns to
  about 26 ns. It cannot reach 12.5 ns: a hand count of the shortest structure
  is about 16 ns at ss.
- Still open, for the lead to decide: (a) keep D = 2, drop the falling-edge
  register and time `tdc_q` to the next rising edge over a whole cycle, with the
  race of R8 closed by hold repair on `tdc_q` (SDC min and max input delay from
  the measured TDC clock-to-output). Measured the same way, that path needs about
  28 ns at ss (slack -3.1 ns) and meets timing at tt. Registered configuration
  (N_eff, Ki + Kp, the rounding terms) and the delta-sigma add folded into the
  code sum would recover the 3 ns. Or (b) D = 3 (register e at n + 1): g = 0.108
  for 1 MHz and 0.0151 for 100 kHz, from T(z) = g z^-3 / (1 - z^-1 + g z^-3).
  Either is a change to the plan (R3, R8), so it is not made here.

## Serial maximum in the phase decode
- Symptom: in the first timing estimate, the decode alone took about 13 ns at ss.
- Cause: the decode took the largest window sum by eight compares in a chain,
  and abc kept the chain.
- Fix: the decode uses threshold flags, W(c) >= k for k = 1..4 (each one a
  function of four bits), picks the highest k that some window reaches, and
  finds the first set bit. It gives the same result for all 256 patterns (the
  test `every_pattern_matches_model`) in about 5 ns at ss.

## Cell count above the budget
- Symptom: ORFS synthesis of this logic gives 1,995 cells (tt library) and
  Yosys `-booth` gives 2,601. The budget for the whole logic is 2,000 cells, and
  that includes the sequencer, band search, calibration, lock detection and
  registers of the next issue.
- Cause: two signed multiply-adds of e by 12-bit gains, each about 600 to 800
  cells, make up about 60 % of the logic.
- Fix: none yet. The options trade features for cells: Kp as a power of two
  (a shifter), e saturated to +-64 eighths (8-bit multiplier input), or a
  larger budget. The interface fixes 12-bit gains, so the choice is the lead's.
