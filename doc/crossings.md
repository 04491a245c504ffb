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

The TDC's two cases run through `make crossing-tdc`, which gives
`tdc_sweep.py` the option `--capture`: a word's settling is then judged
against the logic's capture on ref's fall, 12.5 ns after the edge, and not
against the bench's next edge, which can come 0.6 ns later. Each ngspice run
under `bench/crossing.py` may take 120 minutes (`--minutes`), where CI gives
it 30.

## Results

The runs were made on 2026-12-21, on nominal devices unless a row says
otherwise: the DCO on commit a24e9c9 (or a later one with the same
circuits), the reference buffer and the code register on a24e9c9, the TDC on
ae0bde3 (the commands of `make crossing-tdc`, repeated with the same figures
by `make crossing-tdc` on 005e4eb), whose DCO, predivider and TDC are the same
and whose divider is the drawing before the output clamps of 3d50418. The
power-on reset and the drawn divider (rows marked extracted) ran with `make
crossing-blocks` on the circuits and drawing of commit 3d50418. A limit is the
sign-off row's, where one exists.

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
| `tdc_sweep` count errors | 0 of 193 | 0 of 193 | | | 0 |
| `tdc_sweep` latest settling after its edge | 548 ps (q7) | 419 ps (q3) | | | |
| `tdc_sweep` margin to the logic's capture | 11.95 ns | 12.08 ns | | | at least 100 ps (the bench's guard) |
| `tdc_sweep` margin to the bench's next edge | 276 ps | 281 ps | | | |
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

The TDC sweep holds at both of its crossings. At ss_cold the bench took 205
to 220 s of one thread, 146 to 157 s of it in the sweep run, where on
commits 5d550a9 and 12b41ac, before the bench's cuts, that run twice passed
its 30-minute time-out. At ff_hot_low it took 180 to 207 s. On 5d550a9 that
run was voided because q14, the sample of counter B's lowest bit, settled
640 ps after its edge and 50 ps before the bench's next edge, inside the
bench's 100 ps guard. The logic captures the word on ref's fall, half a
reference cycle after its edge, so the crossing runs now judge settling
there. On ae0bde3 the latest bit at ff_hot_low (q3, at f480, band 7, fine
1023) settled 419 ps after its edge, 12.08 ns before the capture, and 281 ps
before the next edge, so the guard against the next edge held as well. The
later bench lands its edges differently, and no word settled as late as on
5d550a9. A bit that has not begun to move when the
next edge comes is seen by neither judgement (`doc/failures.md`, "a late
word voided the crossing run at ff_hot_low").
