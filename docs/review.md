# Review table

One line for each finding of the design review (`../shared/design-review.md`,
R1–R11) and each case of the second review of the plan (issue 4), naming the
test or bench run that answers it, or "pending" with the issue that will.
A bench run named here is `signoff sim signoff/troughtrack.toml BENCH --corner
CORNER` or the CI run of `signoff run signoff/troughtrack.toml`; a cocotb test
is one of `tests/rtl/`, run by the `logic_tests` bench.

## Design review, round one

| id | finding | answered by | status |
|---|---|---|---|
| R1 | TARGET 4.6 cannot hold 16.0 | cocotb `test_target_clamp` (7.984375, 8.0, 12.5, 15.984375, 16.0, 16.015625, all ones: clamp to 8.0–16.0 and flag); `loop` runs at TARGET = 16.0. Model run at 16.0 ending at 640.0 MHz ± 0.05 %: pending (model, next issue) | answered in RTL; model part pending |
| R2 | lock threshold finer than one TDC step | pending: lock detection on phase over 16 cycles belongs to the sequencer issue (next) | pending |
| R3 | 1 MHz gear sized without latency | cocotb `test_latency` counts D = 2 from a step of `tdc_q` to the first changed fine code and the ΔΦ that sees it; `loop` closes the 1 MHz gear with g = 0.125 from the measured gain; `blocks` `bw_fallback_khz` at three corners: pending (model, next issue) | answered in RTL; bandwidth row pending |
| R4 | DCO span sized for a 1.6:1 spread | `sizing/ring.py` unit-ring speed ratio per corner (`sizing/tables/ring.csv`); `dco_tune` `fmax_mhz` at ss_hot and `fmin_mhz` at ff_cold | see `dco_tune` rows |
| R5 | 8-bit fine code cannot meet step, overlap, headroom | `fine[9:0]`, PI/ΔΣ word 10.8 (cocotb `test_filter_*`, `test_dsm_mean`); `dco_tune` prints the step and overlap of every band at every corner; model droop case: pending (next issue) | see `dco_tune` rows |
| R6 | long-channel fine LSB on every node swamps its step | fine bits 0–4 on one stage, 5–9 on all nodes (`spice/dco.spice`); `dco_tune` `fine_carry_pct_*` at every carry in the lowest and highest band, `fine_nonmonotonic`; `tdc_sweep` at fine 0 and full scale | see `dco_tune`, `tdc_sweep` rows |
| R7 | DCO power below the switching floor | `dco_tune` `idd_ma_640`, `power_mw_640` at tt; `loop` `power_mw` | see `power` row |
| R8 | TDC → logic same-edge race | RTL captures `tdc_q` on the falling edge (`rtl/troughtrack_logic.sv`, cocotb `test_capture_falling_edge`); `tdc_sweep` prints `q_settle_ps`; `logic_flow` timing with those input delays: pending (flow issue) | answered; flow part pending |
| R9 | start-up on a ramping supply, no way back | pending: settle state, watchdog and retries belong to the sequencer issue (next) | pending |
| R10 | clock above target when a droop ends | pending: the upward clamp and the `release_overshoot` row belong to the sequencer and model issue (next) | pending |
| R11 | smaller faults | `quad.en` active high (`spice/quad.spice`); manual mode runs the outputs and hands over with the integrator preloaded (cocotb `test_manual_handover`, `loop`); `loop` measures `power_mw` with both outputs into 0.5 pF; `tdc_sweep` includes the top band; sweeps are single long transients; `.ci/run` prints CI's wall time | answered |
