# Review table

The project's answer to each finding of the design review
(`../shared/design-review.md`, R1–R11) and to each case of the second review of
the plan (issue 4): the test or bench run that answers it, or "pending" with the
part that will. A bench run named here is `signoff sim signoff/troughtrack.toml
BENCH --corner CORNER`, or the same bench inside `signoff run
signoff/troughtrack.toml` (CI); a cocotb test is one of `tests/rtl/`, run by the
`logic_tests` bench. The figures are in the README's results table, each with
the run that made it.

## Design review

| id | finding | answered by | status |
|---|---|---|---|
| R1 | TARGET 4.6 cannot hold 16.0 | TARGET is 5.6 on 11 bits (`rtl/target_clamp.sv`); cocotb `test_troughtrack_logic.target_clamp` writes 7.984375, 8.0, 12.5, 15.984375, 16.0, 16.015625 and all ones and checks the clamp to 8.0–16.0 and its flag; the `loop` bench runs at TARGET = 16.0 and locks to 640 MHz (`freq_error` row). The model run at 16.0 waits for the model | answered in the logic and the closed loop; model part pending |
| R2 | lock threshold finer than one TDC step | lock detection on phase over 16 cycles is part of the sequencer, not built (`signoff/pending`: `cell-lock-detect`) | pending |
| R3 | 1 MHz gear sized without latency | cocotb `test_troughtrack_logic.latency_d2` counts D = 2 from a step of `tdc_q` to the ΔΦ that first sees the changed code; the `loop` bench sets Ki of the 1 MHz gear from the LSB it measures on this corner's DCO (g = 0.125 with D = 2) and settles to ±0.5 % in 10.5–11.5 reference cycles from a start 2.3–2.5 % low at the three corners (`settle_cycles`, CI run of 2026-12-20). The bandwidth rows (`bw_fallback`, `bw_adaptive`) wait for the `blocks` bench | answered in the logic and the closed loop; bandwidth rows pending |
| R4 | DCO span sized for a 1.6:1 spread | `sizing/ring.py` measures the unit ring at each corner (`sizing/tables/ring.csv`): ss_hot/tt 0.69–0.75 and ff_cold/tt 1.24–1.35, a spread of about 1.9:1 on this kit, not 2.2:1 (`sizing/README.md`, "R4 reading"); the DCO was sized with margin over both: `dco_tune` rows `dco_fmax` at ss_hot and `dco_fmin` at ff_cold | answered (`dco_fmin`, `dco_fmax` met at three corners) |
| R5 | 8-bit fine code cannot meet step, overlap, headroom | `fine[9:0]` and a 10.8 code word in the PI filter and ΔΣ (cocotb `test_pi_filter.*`, `test_dsm1.mean_equals_code`); `dco_tune` prints the step and overlap of every band at every corner (`dco_fine_step`, `dco_overlap` rows). The droop headroom case waits for the model | answered for step and overlap; droop case pending |
| R6 | long-channel fine LSB on every node swamps its step | no long-channel fine devices: fine bits 5–9 are replicated minimum units on all eight nodes (exact ratios), bits 2–4 the same unit on 1, 2 and 4 nodes, bits 0–1 trimmed sub-units (`spice/dco.spice`); `dco_tune` prints `fine_carry_pct_*` at the carries of the lowest and highest band and `fine_nonmonotonic`; `tdc_sweep` runs at fine 0 and full scale | answered (`dco_fine_step` met; `fine_nonmonotonic` = 2: bit 0's step at band 31 goes the wrong way, by 0.020 % of the period at ff_cold, inside the 0.1 % step limit) |
| R7 | DCO power below the switching floor | `dco_tune` prints `idd_ma_640` and the node charge a cycle at the 640 MHz code; the `loop` bench's `power_mw` is the whole deck with both outputs into 0.5 pF (`power` row, tt) | answered (`power` met) |
| R8 | TDC → logic same-edge race | `tdc_q` is captured on the falling edge of `ref_clk` (`rtl/troughtrack_logic.sv`); cocotb `test_troughtrack_logic.capture_falling_edge`; `tdc_sweep` prints `q_settle_ps` (the word settles well inside half a reference period) and reads each word just before the next rise. Timing of that path in the logic's flow: pending (`bench-logic_flow`; a hand estimate fails the half-cycle path at the slow library corner, `docs/failures.md`) | answered for the race; flow timing pending |
| R9 | start-up on a ramping supply, no way back | settle state, watchdog and retries are the sequencer's (`cell-sequencer`); their rules are in `docs/sequencer.md`. The `por_ramp` deck shows the power-on reset releasing between 1.2 and 1.55 V and not tripping on a droop (`por_release`, `por_droop` rows) | por part answered; sequencer pending |
| R10 | clock above target when a droop ends | the upward clamp and its row `release_overshoot` wait for the sequencer and the model (`cell-upward-clamp`, `docs/sequencer.md`) | pending |
| R11 | smaller faults | `quad` has `en` active high (`spice/quad.spice`); manual mode runs the outputs and hands over to the 1 MHz gear with the integrator preloaded (cocotb `test_troughtrack_logic.handover_manual_to_fallback`, the `loop` bench); `loop` measures `power_mw` with both outputs running into 0.5 pF; `tdc_sweep` includes the top band; the DCO and TDC sweeps are single long transients; `.ci/run` prints CI's wall time | answered |

## Second review of the plan (issue 4)

The issue asks for these cases in `doc/design_review.rst`; this project keeps
its review table here, in `docs/review.md`, and enters them here. Each case is
stated in the project's words, with what was run.

| case | what it says | what was run or done | status |
|---|---|---|---|
| 1 | A watchdog search after the first lock would run the fabric clocks at the search's probe frequencies (up to ≈ 850 MHz at tt, 213 MHz at the outputs). | Rule added to the sequencer's description (`docs/sequencer.md`): `quad_en` falls before any search or calibration and rises only at lock, with a cocotb test for a watchdog search after lock. Nothing simulated: the sequencer is not built. | not built yet (`case1-watchdog-outputs-held`) |
| 2 | At ff_cold, fallback with N = 8 and gb = 15/128 needs 282.5 MHz, which the planned floor did not reach with the fine code outside the watchdog's end zone. | The DCO's floor was designed for it: band 0 at fine 0 runs at 268 MHz at ff_cold (`dco_tune`), and the project's own row `fallback_floor` (`dco_tune.floor_headroom_codes` ≥ 64, the end zone) holds at three corners. The fallback lock test at N = 8, gb = 15/128 waits for the sequencer and model. | fixed in the DCO (`fallback_floor` met); lock test pending (`case2-fallback-lock-n8-gb15`) |
| 3 | With a guardband below the droop's sensitivity, loss of lock lifts the clamp and the clock overshoots when the droop ends; keeping the clamp alone still lets I_ref creep up. | Rules added (`docs/sequencer.md`): the clamp holds through a droop's loss of lock and I_ref freezes for ≥ 10 µs once the clamp acts; `release_overshoot` to run at gb = 3, 7, 15. The clamp and model are not built. | not built yet (`case3-clamp-through-lol`) |
| 4 | With gb = 0 the clamp lets the frequency fall but never rise, so a lasting small supply drop leaves the clock slow. | Rule added: a floor of ≈ 0.1 % on H; test a lasting 15 mV drop at gb = 0. Not built. | not built yet (`case4-clamp-floor`) |
| 5 | Skew between the binary fine bits adds a glitch at the major carry that the model cannot see. | Shown on transistors: `fine_skew` (`signoff sim signoff/troughtrack.toml fine_skew --corner tt`, 2026-12-20; band 15 at 650.7 MHz) steps the fine code 511 ↔ 512 with bit 9 late: every later edge moves by +13.4 ps (up) and −11.8 ps (down) for 100 ps of skew, +2.7 and −2.4 ps for 20 ps, 0.126 ps a ps of skew, as the case says. Rule added: matched retiming flops for `fine[9:0]` beside the DCO (≤ 20 ps skew), and this shift added to the model's period jitter. The flops and the model term are not built. | held; still open, listed (`case5-fine-skew`, `cell-fine-retime`) |
| 6 | Leaving manual mode before any calibration would run the loop with a default gain. | The `loop` bench programs Ki from the gain it measures at this corner, so the closed-loop run is in its designed gear at every corner; the `gain_valid` flag and calibration-before-handover are a sequencer rule (`docs/sequencer.md`), not built. | partly answered; listed (`case6-gain-valid`) |
