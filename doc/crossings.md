# Crossing corners

The sign-off corners pair slow devices with heat and the low supply, and fast
devices with cold and the high supply, each with the resistor and capacitor
corner that slows or speeds it the same way (ss_hot high, ff_cold low). The
specification's ranges also allow the crossings, where one effect works
against another. Each block's shortest bench runs once at these, outside CI:

| case | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_hot_rc_low | ss | 1.71 V | 125 C | low |
| ff_cold_rc_high | ff | 1.89 V | -40 C | high |

The small blocks run through `make crossing-blocks` (`bench/crossing_blocks.py`,
the benches' own decks on nominal devices). The DCO's and the TDC's command
benches run through `bench/crossing.py`, which gives a bench the case's model
section as signoff would:

    python3 bench/crossing.py --process ss --temp -40 --vdd 1.71 --res high --cap high \
        --cells dco --name dco_ss_cold -- python3 bench/supply_track.py

## Results

The runs were made on 2026-12-21, on nominal devices unless a row says
otherwise: the DCO on commit a24e9c9 (or a later one with the same
circuits), the TDC on 5d550a9, whose DCO, predivider, TDC and divider are the
same, the reference buffer and the code register on a24e9c9. The power-on
reset and the drawn divider (rows marked extracted) ran with `make
crossing-blocks` on the circuits and drawing of commit 3d50418. A limit is
the sign-off row's, where one exists.

| bench, figure | ss_cold | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high | limit |
|---|---|---|---|---|---|
| `por_ramp` release | 1.391 V | 1.368 V | 1.504 V | 1.307 V | 1.2-1.55 V |
| `por_ramp` release, 30 mismatch samples | | | 1.479-1.532 V | 1.298-1.323 V | 1.2-1.55 V |
| `por_ramp` supply at `por_n`'s fall, brown-out to 1.0 V | 1.070 V | 1.258 V | 1.393 V | 1.000 V | |
| `por_ramp` resets on a 90 mV droop | 0 | 0 | 0 | 0 | 0 |
| `por_ramp` highest `por_n` below 1 V | 1.40 % | 1.63 % | 1.79 % | 1.38 % | 10 % |
| `quad_mc` duty of I, Q (extracted) | 49.97, 50.12 % | 49.89, 49.98 % | 50.29, 50.38 % | 49.77, 49.85 % | 48.5-51.5 % |
| `quad_mc` I/Q spacing (extracted) | 90.07 deg | 90.00 deg | 89.99 deg | 90.02 deg | 88-92 deg |
| `quad_mc` slowest edge (extracted) | 203.6 ps | 149.0 ps | 210.0 ps | 140.1 ps | 300 ps |
| `quad_gate` early pulses (extracted) | 0 | 0 | 0 | 0 | 0 |
| `quad_gate` shortest pulse (extracted) | 0.498 | 0.498 | 0.496 | 0.497 | 0.45 of a period |
| `ref_edge` slowest edge | 119.7 ps | 102.8 ps | 129.3 ps | 88.6 ps | 150 ps |
| `codereg_skew` skew | 10.28 ps | 10.79 ps | 12.44 ps | 1.27 ps | 20 ps |
| `supply_track` ratio | 0.927 | 1.092 | | | 0.8-1.25 |
| `tdc_sweep` count errors | timed out | 0 of 193, void | | | 0 |
| DCO start failures (30 cases; `dco_tune`, now in `blocks`) | 0 | 0 | | | 0 |

The released `por_ramp` rows with mismatch come from `signoff sim
signoff/troughtrack.toml por_ramp --corner ss_hot_rc_low` (and
`ff_cold_rc_high`), the two corners of the own row `por_release_rc`. The
`supply_track` runs take the 640 MHz code of the case (band 27, fine 413 at
ss_cold; band 16, fine 496 at ff_hot_low) and took 334 and 461 s. The DCO's
start cases, then `dco_tune`'s and now the `blocks` bench's (`bench/blocks.py
--starts-only` runs them alone): bands 0, 7, 15, 23 and 31 at fine 0 and 1023,
from three initial states of the ring, with the enable from a stage like the
power-on reset's output stage (`bench/dco_tune.py --starts-only` at
ff_hot_low, 356 s; at ss_cold the whole bench ran, its start cases passed and
its sweeps then stopped on the bench's repeat check, one code measured twice
0.123 LSB apart against 0.1, so the fine steps are not resolved there at
T/50). Of the blocks only the power-on reset holds kit resistors, so the
resistor corner does not bear on the DCO and TDC runs (the first TDC runs
were made at the typical one).

## What the crossings found

The power-on reset's trip current follows its poly pull-up, so the resistor
corner moves the release as far as the process does. The first crossing run
released at 1.544 V with low-corner resistors at ss and 125 C, 6 mV inside
the limit, with 6-10 mV of mismatch sigma. The divider was recentred between
the two resistor crossings (top resistor 38 to 32 um), and those crossings
are now the row `por_release_rc`, run by CI at two corners of their own.
Crossing temperature and passives at once, ff at 125 C and 1.89 V with
high-corner resistors, released at 1.165-1.197 V over 30 samples. The
detector is now twice as wide at the same length (0.84/16) with half the
pull-up, which narrows the process spread at 125 C, and that case releases
at 1.229-1.267 V. It is the third corner of `por_release_rc`
(`ff_hot_rc_high`), and the resistor dependence itself stays
(doc/attempts/por_double.md).

The drawn divider sent one glitch out at ff_hot_low as the supply ramped:
CLK_I rose to 0.62 of VDD at 44 ns, with VDD at 0.75 V and por_n holding the
clear. Its slave node s1, pulled up through the keeper's minimum pfets
against 11 fF of drawn wire, lags VDD, and in weak inversion the output chain
passed that on. An nfet on each flop's output node, gated by the clear, now
holds o1 and o2 low while por_n is low, and the case is a corner of
`quad_early_pulses` (`ff_hot_low`, doc/attempts/quad_powerup.md). The
clamp's longer rst track made flop 2 miss the first cross-connect edge at
ss_cold, and the master gate's pfet went to 0.84 um in every flop. That also
raised the shortest pulse at ss_cold from 0.457 to 0.498 of a period.

An earlier code register gave 21.3 ps of skew at ss and -40 C, where nine
bits switching together slowed the shared clock phases. Each flop now makes
its own phases (10.3 ps), and the case is the row `codereg_skew_temp`.

The TDC sweep is not settled at the crossings. At ff_hot_low the sweep gave
193 edges and 0 count errors, but one output word changed 50 ps before the
bench's next reference edge, inside the bench's 100 ps guard, so the bench
voids the run (1520 s). The late bit was q14, the sample of counter B's
lowest bit, which moved 640 ps after its reference edge against a median of
217 ps over the run, as a sample taken close to the counter's change
resolves slowly (the counter's own bits are not in the run's data). The
logic captures the word half a reference cycle later, but the bench cannot
judge edges placed this close. At ss_cold the sweep's ngspice run passed the bench's
30-minute time-out twice on a machine loaded to 8 or 9: it had reached 250
of 308 ns (commit 5d550a9) and 253 of 306 ns (commit 12b41ac, with the
pruned lines), so the bench needs about 37 minutes of one thread there. Both stay on
`signoff/pending` (`tdc-crossing`).
