# Whole transistor loop

The `loop` bench in CI closes the loop around the RTL in two runs that each
fit the 30-minute budget of one thread: the 48-cycle settling run on
behavioural blocks fitted to the corner's own DCO measurement, and ten
reference cycles on transistors started in lock. The whole transistor loop
(every block on transistors with the code register, the RTL in d_cosim, 48
reference cycles from 2 % below target) takes about 50 s of one thread a
reference cycle, so it runs outside CI:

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

No 48-cycle whole run has been made on the current DCO. The table holds the
one whole run made so far, a functional run of the path shortened to 18
reference cycles, on the DCO before its tristate units (the DCO of commit
595b2b0, bench as of 29862cd with `LOOP_CYCLES = 18`). Its frequency error is
not the row's figure, because 18 cycles leave only two cycles of lock before
the last 16.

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
| run time | 1324 s (1260 s CPU), load average about 7 |

The run shows the path end to end: por start, register writes, switch at
reference edge 3, the TDC's count against the DCO's own edges on every cycle,
and the model comparison. At 50 s a cycle a 48-cycle run needs about 45
minutes a corner, over the 30-minute budget of a CI bench.
