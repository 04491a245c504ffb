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
