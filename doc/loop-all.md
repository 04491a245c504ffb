# Whole transistor loop

The `loop` bench in CI closes the loop around the RTL in two runs that each
fit the 30-minute budget of one thread: the 48-cycle settling run on
behavioural blocks fitted to the corner's own DCO measurement, and ten
reference cycles on transistors started in lock. The whole transistor loop
(every block on transistors with the code register, the RTL in d_cosim, 48
reference cycles from 2 % below target) took about 50 s of one thread a
reference cycle in the runs below, so it runs outside CI:

    make loop-all

The target runs `bench/loop/loop_all.sh`, which starts the `loop` bench with
`TROUGHTRACK_LOOP=whole` at tt, ss_hot and ff_cold at once, one thread a
corner, each in its own copy of the committed tree under `build/loop-all/`
(signoff empties a bench's run folder when it starts). Each run prints its
figures as the CI run does, with `*_run = 3`, and also reads the start code's
frequency again at half the DCO measurement's time step (the `convergence_*`
figures, see `doc/convergence.md`). The script gathers every corner's figures
and rows into `build/loop-all/results.txt` and exits non-zero if a corner
failed. Set `CORNERS` to run fewer corners.

## Results

Every run recorded here predates the drawn divider. The divider was drawn,
and its extraction simulated in every bench that holds it, from commit
d5ade65 on, and these runs simulated its schematic with estimated wire loads.
No whole run on the drawn divider is recorded.

The whole run was made at tt on the settled DCO (commit d750700) with the
bench of commit 9bffba6 (`CORNERS=tt bash bench/loop/loop_all.sh`), and at
ss_hot and ff_cold on commit 5d550a9, whose DCO, blocks and bench are the
same (`CORNERS="ss_hot ff_cold" make loop-all`, 2026-12-21). Each corner ran
beside other benches on a machine loaded to 6-10, so the run times are long.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| frequency error, last 16 of 48 cycles | -0.0120 % | -0.0101 % | -0.0076 % | +-0.25 % |
| start error (from the run's own edges) | -2.249 % | -2.230 % | -2.291 % | |
| settling to +-0.5 % | 13.06 cycles | 12.24 cycles | 13.14 cycles | |
| model settling from the same code and gains | 11.55 cycles (start -1.996 %) | 11.22 cycles (start -1.999 %) | 11.37 cycles (start -2.003 %) | |
| settling mismatch | 11.5 % | 8.3 % | 13.5 % | 20 % |
| power, last 16 cycles, both outputs into 0.5 pF | 5.155 mW at 639.9 MHz | 4.690 mW at 639.9 MHz | 5.732 mW at 640.0 MHz | 7 mW |
| count errors | 0 | 0 | 0 | 0 |
| wrong-sign cycles | 0 | 0 | 0 | 0 |
| band, start code, LSB | 17, 305, 103.34 kHz | 30, 435, 70.26 kHz | 8, 467, 131.02 kHz | |
| convergence pair at 6.25 and 3.125 ps | band 17 fine 323: 629.084, 629.135 MHz (0.49 LSB) | band 30 fine 457: 628.754, 628.799 MHz (0.64 LSB) | band 8 fine 476: 628.363, 628.420 MHz (0.44 LSB) | 1 LSB |
| run time | 2742 s (2343 s CPU) | 3481 s (2575 s CPU) | 4465 s (3293 s CPU) | |

At tt and ff_cold the settling mismatch was larger here than in the CI pair
of the same time (the CI run of 611c12f, also on the divider's schematic:
0.05 % at tt, 8 % at ss_hot, 0.15 % at ff_cold), because the transistor loop
runs at the 31.25 ps loop step, which slows the ring by about 0.25 %. The same
code starts about 0.25 % lower in the run than in the model, which is started
from the code and not from the frequency. The CI run of 82b4ed2, on the drawn
divider, gives the pair's mismatch as 0.05 % at tt, 8.02 % at ss_hot and
8.78 % at ff_cold.

### Earlier DCO

One whole run was made on the DCO before its tristate units (the DCO of
commit 595b2b0, bench as of 29862cd with `LOOP_CYCLES = 18`), as a functional
run of the path shortened to 18 reference cycles. Its frequency error is not
the row's figure, because 18 cycles leave only two cycles of lock before the
last 16.

| figure | tt, 18 cycles, earlier DCO |
|---|---|
| start error | -2.39 % |
| settling to +-0.5 % | 11.58 cycles |
| model settling from the same code and gains | 11.49 cycles |
| settling mismatch | 0.77 % |
| power, last 16 cycles | 5.81 mW at 634.6 MHz |
| count errors | 0 |
| wrong-sign cycles | 0 |
| band, start code, LSB | 14, 511, 158.45 kHz |
| run time | 1324 s (1260 s CPU) |

At about 50 s of one thread a reference cycle (the runs above), the whole run
at 48 cycles is over the 30-minute budget of a CI bench at every corner.

## The ten cycles against the model

The settling mismatch of the CI pair compares the model with behavioural
blocks fitted from the same DCO measurement, so it shows little of the
model's own error. The bench therefore also runs the model from the ten
transistor cycles' own start and prints the difference cycle by cycle. The
model starts at the same band and preset code, with the same gains and
switch edge, its band moved so that the preset code runs at the frequency
the transistors measured over their preset window (f_start), and its DCO
placed at the phase that the transistor TDC read at the edge before the
switch. The mismatch is the largest difference of cycles 1 to 10 over the
start offset, abs(f_run(n) - f_model(n)) / abs(f_start - f_target), and
the same difference as an rms. One TDC step of correction is about a tenth
of the offset, so the figure resolves to about 10 % (`doc/convergence.md`,
"Cost of the ten cycles").

The figures below come from `signoff sim signoff/troughtrack.toml loop
--corner C` at commit abf4787, run 2 of the bench. That commit ran the
closed-loop deck with device bypass, which was not kept because it moved
this figure at tt from 4.35 to 13.34 % (`doc/convergence.md`, "Cost of the
ten cycles"); each CI run prints the figures without it, and the README
gives them.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `pair_model_mismatch_pct` | 13.34 % | 11.78 % | 3.14 % |
| `pair_model_mismatch_rms_pct` | 4.85 % | 5.09 % | 2.10 % |
| `pair_start_error_pct` (f_start) | -0.7740 % | -0.7557 % | -0.8111 % |
| TDC phase at the edge before the switch, and its spread | 0.302, 0.088 eighth | 0.149, 0.297 eighth | 0.388, 0.357 eighth |
| `settling_mismatch_pct` (run 1, the row) | 0.05 % | 8.02 % | 8.78 % |

The error of each cycle after the switch, in % of the target:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, transistors | -0.7740 | -0.7748 | -0.7077 | -0.6138 | -0.5406 | -0.4844 | -0.3963 | -0.3938 | -0.3170 | -0.2355 |
| tt, model | -0.7740 | -0.7730 | -0.6937 | -0.6131 | -0.5324 | -0.4517 | -0.3710 | -0.2905 | -0.2895 | -0.2094 |
| ss_hot, transistors | -0.7560 | -0.7556 | -0.6484 | -0.5925 | -0.5021 | -0.4293 | -0.3512 | -0.3391 | -0.2676 | -0.2644 |
| ss_hot, model | -0.7557 | -0.7552 | -0.6797 | -0.5918 | -0.5036 | -0.4266 | -0.3497 | -0.2628 | -0.2608 | -0.1753 |
| ff_cold, transistors | -0.8117 | -0.8113 | -0.7552 | -0.6609 | -0.5755 | -0.5015 | -0.4208 | -0.3432 | -0.3378 | -0.2610 |
| ff_cold, model | -0.8111 | -0.8101 | -0.7297 | -0.6479 | -0.5661 | -0.4842 | -0.4023 | -0.3205 | -0.3197 | -0.2383 |

At every corner the model ends nearer the target than the transistors. At tt
and ss_hot the largest difference is one correction that the model makes a
cycle before the transistors do (cycle 8 at tt, cycles 8 and 10 at ss_hot).
At ff_cold the two make their corrections in the same cycles, and the model
runs 0.01 to 0.03 % ahead from cycle 3 on. The model's fine gain is the LSB
measured over the 64 codes above the code near 2 % below target, next to but
not on the ten cycles' codes, and the fine code's DNL reaches 1.5 to 2.3 LSB
(row `fine_dnl`), so the model's corrections need not match the transistors'
step for step.
