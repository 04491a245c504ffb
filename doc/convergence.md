# Time step of the loop bench

The simulated frequency of the ring falls as the transient's time step grows,
because the trapezoidal rule lags each stage's edge by a part of the step.
The `loop` bench therefore reads the DCO's frequencies at a step where halving
it moves the frequency by less than one fine code, and applies no fixed
correction to the start code. The closed-loop runs themselves need no such
match: their frequency error and settling time are taken from the same
simulated edges that the loop locks.

| use | step limit | steps a 640 MHz cycle |
|---|---|---|
| band ranking and code location (`dco_bands`, `dco_fine`) | 25 ps | 62 |
| start code and LSB (`dco_lsb`) | 6.25 ps | 250 |
| closed-loop runs (`pair`, `settling`, `whole`) | 31.25 ps | 50 |

Each closed-loop run prints its start error from its own edges
(`settle_start_error_pct`, `pair_start_error_pct`), so you can see where the
coarser loop step has placed the start. On transistors the loop step slows
the ring by about 0.25 % against the DCO measurement (tt, DCO of commit
98dc908: the ten-cycle run aimed at -0.5 % starts at -0.76 %).

Note that the noiseless transistor loop still scatters the DCO period inside
reference cycles of constant code, from the alignment of the time steps to
the ring's edges: 1.6 ps rms at tt in the CI run of 2026-12-20 (commit
a194412, a step of a 31st of the cycle). No jitter figure is read from these
runs.

## Convergence pairs

A pair is the same code read at the measurement's step and at half of it, in
one deck with the taps loaded as the top loads them. The shift must stay under
one fine LSB.

| DCO | corner, code | step | frequency | shift | run |
|---|---|---|---|---|---|
| current DCO (commit d750700) | tt, band 17, fine 323 | 6.25 ps | 629.084 MHz | | `TROUGHTRACK_LOOP=convergence`, commit 04b34ce, 260 s |
| | | 3.125 ps | 629.134 MHz | +0.008 %, 0.49 LSB (LSB 103.3 kHz) | |
| earlier DCO (before its tristate units) | tt, band 15, fine 400 | 50 ps | 627.760 MHz | | hand deck, DCO alone, 80 ns |
| | | 25 ps | 632.074 MHz | | |
| | | 12.5 ps | 633.117 MHz | | |
| | | 6.25 ps | 633.379 MHz | | |
| | | 3.125 ps | 633.442 MHz | +0.010 %, 0.35 LSB | |
| earlier DCO | tt, band 14, fine 520 | 6.25 ps | 628.57 MHz | | `TROUGHTRACK_LOOP=whole`, 18-cycle run of `doc/loop-all.md` |
| | | 3.125 ps | 628.63 MHz | +0.41 LSB | |

The hand deck took 45, 77, 153, 255 and 456 s of CPU from 50 ps down to
3.125 ps for 80 ns of the ring.

The earlier rows are kept for the step sweep. To repeat a pair, run the
bench's convergence mode, which makes the DCO measurement and the pair alone:

    TROUGHTRACK_LOOP=convergence signoff sim signoff/troughtrack.toml loop --corner tt
