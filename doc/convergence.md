# Time steps and convergence pairs

Every frequency figure comes from a transient whose time step is shown by a
convergence pair: the same run at the bench's step and at half of it, at tt.
A figure holds where the pair moves it by less than its resolution.

## Loop bench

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

### Windows of the loop bench

The ring's period creeps for some nanoseconds after its enable rises. In the
`dco_lsb` runs of the CI run of commit 611c12f, the start code's frequency
came within 0.1 LSB of its final value 11 ns after en at tt, 3 ns at ff_cold
and 17 ns at ss_hot. `dco_lsb` therefore keeps its two 9 ns warm-up windows.
With one, the same waveforms put the start code 0.75 LSB low at ss_hot, and
the bench's check of the window halves would fail.

The ten-cycle transistor run starts with the code register preset to its
code, so the ring runs at that code from the por's release (3.0 ns at tt,
3.8 ns at ss_hot). Its reference starts rising at 20 ns, so the ring has run
for at least 19 ns when the preset window (the first reference edge to the
fourth) opens. Every closed-loop run ends 3 ns after its last reference edge,
which still covers the ph0 edges that the last cycle needs.

| ten-cycle run | first edge | switch | last edge | end | time points |
|---|---|---|---|---|---|
| register loaded at the first edge (commit 611c12f, tt) | 10.6 ns | 60.6 ns | 310.6 ns | 324.3 ns | 10580 |
| register preset (tt) | 22.6 ns | 47.6 ns | 297.6 ns | 301.2 ns | 9822 |

The preset start moves the reference's phase against the ring, so the TDC's
rounding puts some of the ten corrections one cycle earlier or later. The
power of the ten cycles scatters with that phase. With the reference 1 ns
later the ten-cycle run gave 5.1436 mW against 5.1350 mW at tt and 5.7112 mW
against 5.7172 mW at ff_cold, and its start error moved by under 0.05 LSB.

`tap_loads` runs at a 5 ps step. Its pair at 10 ps against 5 ps (tt, 8 ns)
moved the tap loads by 0.03 to 0.06 fF, more than the 0.01 fF to which they
are written into the DCO decks, so the 5 ps step stays. At 20 ps they moved by
up to 0.08 fF.

### Cost of the ten cycles

The ten-cycle transistor run takes three quarters of the bench's time at
every corner. Its step stays at the 31.25 ps limit all through (9822 time
points at tt), it needs 4.8 Newton iterations a point, and device evaluation
takes three quarters of its transient. Another 40 to 60 s of each run go to
setting up the deck before the transient starts, of which ngspice counts 11
to 13 s as parsing. The kit's FET subcircuits carry their own binned models,
and the set-up time grows faster than the device count (the code register
alone takes 2.7 s, four of them 49 s).

A setting is changed only where its pair moves none of the ten cycles'
figures by more than the resolution below.

| figure | resolution | because |
|---|---|---|
| `power_mw` | 0.01 mW | the reference 1 ns later moved it by 0.009 mW at tt (above) |
| `count_errors`, `wrong_sign_cycles` | exact | counts |
| `pair_start_error_pct` | one fine LSB, 0.011 to 0.021 % | the preset code's own step |
| `pair_model_mismatch_pct` | 10 % | one TDC step corrects the frequency by Ki LSB, 0.081 to 0.082 % of the target, which is 10.2 to 10.9 % of the start offset, so a correction that falls one cycle apart moves the figure by that much |
| `pair_model_mismatch_rms_pct` | 3 % | the same step in one of the ten cycles |

Each pair below is the ten-cycle deck that `signoff sim
signoff/troughtrack.toml loop --corner C` wrote at commit 027d9ae, run again
with `ngspice -b pair.sp` in a copy of its run folder with only the named
setting changed. The figures come from the bench's own code at commit
f3970c7 (`pair_figures`, the model run and `response_mismatch`). Run again
unchanged at tt and ff_cold, the deck wrote the bench's waveforms byte for
byte.

| setting | corner | `power_mw` | counts, wrong sign | `pair_start_error_pct` | `pair_model_mismatch_pct` | rms | holds |
|---|---|---|---|---|---|---|---|
| as before | tt | 5.3832 | 0, 0 | -0.7643 | 4.35 | 2.57 | |
| `.options bypass=1` | tt | 5.3847 | 0, 0 | -0.7740 | 13.34 | 4.85 | yes |
| as before | ss_hot | 4.8825 | 0, 0 | -0.7545 | 11.81 | 5.08 | |
| `.options bypass=1` | ss_hot | 4.8821 | 0, 0 | -0.7557 | 11.78 | 5.09 | yes |
| as before | ff_cold | 5.9794 | 0, 0 | -0.8045 | 3.31 | 2.16 | |
| `.options bypass=1` | ff_cold | 5.9818 | 0, 0 | -0.8111 | 3.14 | 2.10 | yes |
| step limit 40 ps | tt | 5.3860 | 0, 0 | -0.9311 | 10.26 | 4.34 | no |

With `bypass=1` ngspice skips a device's evaluation while its terminal
voltages hold still. It took the same number of iterations (within 0.3 %), and
the transient took 179 s against 220 s at tt and 158 s against 203 s at
ff_cold, each pair run side by side on one machine. At tt the mismatch rose by
9 points because the model's correction of cycle 8 came one cycle ahead of the
transistors', which is under one correction. The closed-loop runs therefore
use it. The 40 ps step took a fifth off the time points (7733), but the
trapezoidal rule slowed the ring and moved the start 10 LSB lower, so the step
stays at 31.25 ps.

The whole bench, `signoff sim signoff/troughtrack.toml loop --corner C` at
commit 027d9ae and at commit abf4787 (with `bypass=1`) started together on a
machine shared with other work, gave every figure of the earlier run except
those of its ten cycles, which moved as in the pairs above, and took:

| corner | machine load | 027d9ae | abf4787 |
|---|---|---|---|
| tt | 10 to 13 | 378 s (358 s CPU) | 321 s (300 s CPU) |
| ss_hot | 12 | 387 s (346 s CPU) | 354 s (311 s CPU) |
| ff_cold | 3 to 9 | 317 s (316 s CPU) | 260 s (260 s CPU) |

The other parts of the bench stay as they were:

- The 22.6 ns before the first reference edge (tt) are set by the ring's
  creep at ss_hot (above), and the 3.6 ns after the last edge by the ph0
  edges that the last cycle needs. Together they are 26 of the run's 301 ns.
- The run saves only the six vectors that its figures read.
- The band ranking at 50 ps (`dco_bands`, against 25 ps) took 7.4 to 8.3 s
  against 10.7 to 11.4 s and chose the same band at the three corners, but it
  moved the ranked frequencies by 0.1 % (band 0) to 2.0 % (band 31, ff_cold),
  0.5 % and 0.7 % at the two bands either side of tt's choice. The band is
  chosen by a margin of only 0.31 % at tt (half the difference of the two
  nearest bands' distances from the aim), so the 25 ps step stays.
- `bypass=1` in the LSB run (`dco_lsb`) saved 1.4 to 2.6 s a corner but moved
  the start code's frequency by 2.1 LSB (ff_cold) to 8.2 LSB (ss_hot), so the
  DCO measurement runs without it.
- `tap_loads` keeps its 5 ps step (above).

### Pairs of the loop bench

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

## DCO benches

`dco_tune` runs every sweep at T/50 of the fastest code in the run (band sweeps
at T/30) and `supply_track` at T/50, with its inverter chain at 5 ps. The pairs
were run at tt on the settled DCO (commit d750700) with `python3
bench/crossing.py --name NAME --process tt --temp 27 --vdd 1.8 -- python3
bench/dco_tune.py --steps 100` and the same with `bench/supply_track.py
--steps 100`.

| figure | T/50 | T/100 | shift | resolution | holds |
|---|---|---|---|---|---|
| largest shift of a fine step (band 0, 511 to 512) | 1.112 LSB | 0.881 LSB | 0.23 LSB (0.03 on average) | 0.1 LSB | no |
| bit 9 worth at band 0 | 583.1 LSB | 583.9 LSB | 0.12 % | 0.1 LSB | no |
| band frequencies (bands at T/30 and T/60) | | | +0.13 to +0.57 % | 0.1 % | no |
| frequency at the 640 MHz code | | | +0.20 % | 0.1 % | no |
| `fine_dnl_lsb` | 1.48 | 1.43 | 0.05 LSB | 0.1 LSB | yes |
| `supply_track` ratio | 0.979 | 0.983 | 0.004 | 0.01 | yes |

A run at T/35 failed the bench's own repeat check (one code measured twice
differed by 0.91 LSB), so no coarser step holds. At T/100 `dco_tune` took 1993
to 2307 s of one thread (`signoff sim` at the three corners, commit 317faa5),
over the 30 minutes that a bench may take at a corner, so CI runs T/50 and the
fine steps' pair stays open. Those T/100 runs gave the same verdicts as T/50:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `fmin_mhz` | 182.96 | 120.39 | 269.50 |
| `fmax_mhz` | 1004.14 | 676.47 | 1464.33 |
| `overlap_pct` | 8.32 | 9.23 | 7.65 |
| `fine_step_pct` | 0.0633 | 0.0739 | 0.0598 |
| `start_failures` | 0 | 0 | 0 |
| `floor_codes_below` | 1024 | 1024 | 90 |
| `fine_negative_steps` | 0 | 0 | 0 |
| `fine_dnl_lsb` | 1.43 | 2.26 | 1.39 |

### Start windows

The start cases judge the mode, not the frequency, at 8 steps a period, and a
case passes when the last two whole periods before its window ends are in the
fundamental differential mode. In the CI run of 611c12f every case at the
three corners was judged a start from two periods and 1.6 to 3.6 ns after `en`
crossed VDD/2, and stayed so to 20 ns. The states after the first therefore
open with a window of two measured periods (times 1.1) and 4 ns, so no case
runs twice. The first state keeps three periods of the guess, because its
frequencies size every sweep and pick the 640 MHz code. Against the CI run's
own waveforms the new windows leave this margin past the time each case was
decided:

| corner | least margin | at |
|---|---|---|
| tt | 1.8 ns | band 23, fine 0, from all_high |
| ss_hot | 0.8 ns | band 31, fine 0, from all_high |
| ff_cold | 2.4 ns | band 23, fine 0, from all_high |

A case that still fails its first window runs again with 20 ns, as before.
With these windows every figure of the bench at tt, ss_hot and ff_cold equals
that of the CI run of 611c12f, because the sweeps are unchanged, and the start
runs take 9150, 8547 and 11442 time steps against 14686, 12644 and 18668.

## Blocks bench

The blocks bench fits the model from code-stepped DCO runs at T/50 and reads
the carry term in a run of its own at T/100. The pair at tt (T/50 against
T/100, the DCO runs read back from the same bench) moved 115 of its 118 fitted
DCO figures by less than their resolution. The three that did not:

| figure | T/50 | T/100 | resolution |
|---|---|---|---|
| bit 0 worth at band 8 | | shift 0.36 LSB | 0.3 LSB |
| bit 2 worth at band 31 | | shift 0.33 LSB | 0.3 LSB |
| carry term | 0.0957 ps/ps | 0.0812 ps/ps | 0.005 ps/ps |

The carry term alone at band 17 read 0.0805, 0.0924 and 0.0947 ps/ps at 50,
100 and 200 steps a cycle, so it now runs at T/100. The other parts held at
half step by hand: TDC settling 222.6 to 215.9 ps, code register skew 5.05 to
4.69 ps, DCO white jitter 0.1232 to 0.1241 ps a cycle, divider 0.2098 to
0.2095 ps.

## Quadrature divider (`quad_mc`)

The deck runs at a 10 ps step, 156 steps of the 640 MHz input clock, on the
drawn divider's extraction. Its pair against 5 ps on nominal devices, from
the run folders of the CI run of commit 26b404c (`ngspice` on each `run.sp`
with signoff's `.spiceinit`, the step edited):

| corner | figure | 10 ps | 5 ps | shift | resolution | holds |
|---|---|---|---|---|---|---|
| tt | `duty_i_pct` | 49.9382 | 49.9400 | 0.002 % | 0.01 % | yes |
| tt | `duty_q_pct` | 50.0464 | 50.0485 | 0.002 % | 0.01 % | yes |
| tt | `iq_deg` | 89.9904 | 89.9902 | 0.0002 deg | 0.01 deg | yes |
| tt | `edge_ps` | 157.016 | 156.655 | 0.36 ps | 1 ps | yes |
| ss_hot | `duty_i_pct` | 50.1920 | 50.1936 | 0.002 % | 0.01 % | yes |
| ss_hot | `iq_deg` | 89.9965 | 89.9965 | 0 | 0.01 deg | yes |
| ss_hot | `edge_ps` | 209.574 | 209.357 | 0.22 ps | 1 ps | yes |
| sf_cold | `duty_i_pct` | 49.4025 | 49.4046 | 0.002 % | 0.01 % | yes |
| sf_cold | `iq_deg` | 90.1407 | 90.1407 | 0 | 0.01 deg | yes |
| sf_cold | `edge_ps` | 206.076 | 205.931 | 0.15 ps | 1 ps | yes |

A run took 8.8-9.6 s at 10 ps against 13.9-15.0 s at 5 ps, six at once. The
CI run of 26b404c spent 2189 s of one thread on the 155 runs at 5 ps.

Before the divider was drawn, the deck ran at 5 ps on the schematic. That
pair at tt on nominal devices (`signoff sim signoff/troughtrack.toml quad_mc
--corner tt --samples 0` on commit 5d550a9, with the deck's step at 5 ps and
at 2.5 ps):

| figure | 5 ps | 2.5 ps | shift | resolution | holds |
|---|---|---|---|---|---|
| `duty_i_pct` | 50.072 | 50.0727 | 0.001 % | 0.01 % | yes |
| `duty_q_pct` | 50.128 | 50.1287 | 0.001 % | 0.01 % | yes |
| `iq_deg` | 89.933 | 89.9322 | 0.001 deg | 0.01 deg | yes |
| `edge_ps` | 154.19 | 154.05 | 0.14 ps | 1 ps | yes |
| `power_mw` (review) | 0.866 | 0.870 | 0.5 % | | |

The deck ran at 2 ps before (the same figures to within 0.002 %). On the same
loaded machine one nominal run took 38.8 s of ngspice at 2 ps and 20.4 s at
5 ps, and CI runs 155 of them (31 at each of five corners).

The drawn quad is simulated as Magic's extraction with its parallel fingers
merged (`layout/fingers.py`: 378 fingers into 110 devices of m = mult = N,
the junctions kept). The pair at tt, nominal devices, on commit d5ade65:
`signoff sim signoff/quad.toml quad_mc --corner tt` on Magic's netlist
against `signoff sim signoff/troughtrack.toml quad_mc --corner tt --samples 0`
on the merged one:

| figure | Magic's fingers | merged | shift |
|---|---|---|---|
| `duty_i_pct` | 49.846 | 49.846 | 0 |
| `duty_q_pct` | 49.920 | 49.919 | 0.001 % |
| `iq_deg` | 90.034 | 90.034 | 0 |
| `edge_ps` | 156.6 | 156.6 | 0 |
| `power_mw` | 1.1077 | 1.1077 | 0 |

The two runs took 42 and 14 s of wall time on a loaded machine. The pair
woke in different states (first rise of CLK_I at 8.87 and 12.00 ns), which
the deck's measures do not depend on.

## TDC bench (`tdc_sweep`)

The search, the calibration and the sweep run all step at most 40 ps, which
at every corner is below a tenth of the fastest configuration's cycle. The
limit comes from the edge generator's 40 ps state nodes (see
`doc/failures.md`, "80 ps steps broke the edge generator"), and the ring's
period moves with the step, so it stays as it is.

Since commit c9b8c48 the sweep deck carries lines only for the trains that
its edge program visits, and the run ends once the hold edge's power window
is past. No step and no wait changed. Against the CI run of commit 611c12f,
the saved time points and waveforms were the same row for row up to the
shorter run's last point, and every figure came out unchanged, at tt,
ss_hot and ff_cold (`signoff sim` on commit c9b8c48 at tt and dc6ab0d at
ss_hot and ff_cold). No new pair was therefore run.
