# Time steps and convergence pairs

Every frequency figure comes from a transient whose time step is shown by a
convergence pair: the same run at the bench's step and at half of it, at tt.
A figure holds where the pair moves it by less than its resolution.

Each figure below names the run that made it, by commit and bench or
command. Where the history names no run, the figure is marked unlabelled,
with the commit before which it was made. The divider has been drawn, and its
extraction simulated in every bench that holds it, since commit d5ade65. Of
the commits named here only d5ade65, 26b404c and 82b4ed2 are that recent, so
every `loop`, `tdc_sweep` and `blocks` figure below was simulated on the
divider's schematic.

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
the ring by about 0.25 % against the DCO measurement. The loop bench's
ten-cycle run at tt on the DCO of commit 98dc908, aimed at -0.5 %, started at
-0.76 % (unlabelled in the history, from before commit 5f7baab).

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

The preset run's figures (the por's release times above and the table's
second row) are unlabelled in the history, from before commit f32daaf.

The preset start moves the reference's phase against the ring, so the TDC's
rounding puts some of the ten corrections one cycle earlier or later. The
power of the ten cycles scatters with that phase. With the reference 1 ns
later the ten-cycle run gave 5.1436 mW against 5.1350 mW at tt and 5.7112 mW
against 5.7172 mW at ff_cold, and its start error moved by under 0.05 LSB.
These runs are unlabelled in the history, from before commit bf292ba. The CI
run of 82b4ed2, on the drawn divider, gives 5.383 mW at tt.

`tap_loads` runs at a 5 ps step. Its pair at 10 ps against 5 ps (tt, 8 ns)
moved the tap loads by 0.03 to 0.06 fF, more than the 0.01 fF to which they
are written into the DCO decks, so the 5 ps step stays. At 20 ps they moved by
up to 0.08 fF. These runs are unlabelled in the history, from before commit
cbb2f29.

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
| `.options bypass=1` | tt | 5.3847 | 0, 0 | -0.7740 | 13.34 | 4.85 | no |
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
transistors'. That is under one correction, but it is nearly the whole of
the figure, for about 45 s of one thread a corner, so the closed-loop runs do
not use bypass. The 40 ps step took a fifth off the time points (7733), but the
trapezoidal rule slowed the ring and moved the start 10 LSB lower, so the step
stays at 31.25 ps.

The whole bench, `signoff sim signoff/troughtrack.toml loop --corner C` at
commit 027d9ae and at commit abf4787 (with `bypass=1`, since removed) started
together on a machine shared with other work, gave every figure of the
earlier run except those of its ten cycles, which moved as in the pairs
above, and took:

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
| earlier DCO (before its tristate units) | tt, band 15, fine 400 | 50 ps | 627.760 MHz | | hand deck, DCO alone, 80 ns, unlabelled, before commit 5f7baab |
| | | 25 ps | 632.074 MHz | | |
| | | 12.5 ps | 633.117 MHz | | |
| | | 6.25 ps | 633.379 MHz | | |
| | | 3.125 ps | 633.442 MHz | +0.010 %, 0.35 LSB | |
| earlier DCO | tt, band 14, fine 520 | 6.25 ps | 628.57 MHz | | `TROUGHTRACK_LOOP=whole`, 18-cycle run on the DCO of commit 595b2b0 (`doc/loop-all.md`) |
| | | 3.125 ps | 628.63 MHz | +0.41 LSB | |

The hand deck took 45, 77, 153, 255 and 456 s of CPU from 50 ps down to
3.125 ps for 80 ns of the ring.

The earlier rows are kept for the step sweep. To repeat a pair, run the
bench's convergence mode, which makes the DCO measurement and the pair alone:

    TROUGHTRACK_LOOP=convergence signoff sim signoff/troughtrack.toml loop --corner tt

## DCO measurement (`blocks`) and `supply_track`

The `blocks` bench measures the DCO once a corner, for the DCO's own rows and
for the model's fit. Its start cases, band sweeps and fine sweeps are those of
the former `dco_tune` bench, moved unchanged into `bench/dcotune.py`: every
sweep runs at T/50 of the fastest code in the sweep (band sweeps at T/30).
`supply_track` runs at T/50, with its inverter chain at 10 ps (5 ps before
commit 0a47312, see below). The pairs below
were run on the former `dco_tune` at tt on the settled DCO (commit d750700),
with `python3 bench/crossing.py --name NAME --process tt --temp 27 --vdd 1.8
-- python3 bench/dco_tune.py --steps 100` and the same with
`bench/supply_track.py --steps 100`. The same pair is now `BLOCKS_STEP_SCALE=2
signoff sim signoff/troughtrack.toml blocks --corner tt`, which halves every
step of the bench.

| figure | T/50 | T/100 | shift | resolution | holds |
|---|---|---|---|---|---|
| largest shift of a fine step (band 0, 511 to 512) | 1.112 LSB | 0.881 LSB | 0.23 LSB (0.03 on average) | 0.1 LSB | no |
| bit 9 worth at band 0 | 583.1 LSB | 583.9 LSB | 0.12 % | 0.1 LSB | no |
| band frequencies (bands at T/30 and T/60) | | | +0.13 to +0.57 % | 0.1 % | no |
| frequency at the 640 MHz code | | | +0.20 % | 0.1 % | no |
| `fine_dnl_lsb` | 1.48 | 1.43 | 0.05 LSB | 0.1 LSB | yes |
| `supply_track` ratio | 0.979 | 0.983 | 0.004 | 0.01 | yes |

A run at T/35 failed the bench's own repeat check (one code measured twice
differed by 0.91 LSB), so no coarser step holds. The former `dco_tune` at
T/100 took 1993 to 2307 s of one thread (`signoff sim` at the three corners,
commit 317faa5) and gave the same verdicts as T/50.

### The sweeps at T/100

CI's DCO figures come from sweeps at T/50, with the bands at T/30. Their
counterparts at T/100, bands included, are recorded below, and every DCO row
and every model row keeps its verdict at T/100.

`make -j2 dco-fine` runs the blocks bench outside CI at tt, ss_hot and
ff_cold, one run folder a corner, with `BLOCKS_DCO_STEPS=100` and
`BLOCKS_BAND_STEPS=100`:

    signoff sim signoff/troughtrack.toml blocks --corner CORNER --out build/signoff/dco_fine_CORNER

The two variables set the steps of the band, fine and 640 MHz sweeps and of
the supply steps, and nothing else. The carry run stays at T/100 and every
other run keeps its step. The fit and the model's rows are made from these
sweeps exactly as in CI. Unset, the variables leave CI's steps, and the bench
on commit 753fb58 gave every figure of the CI run of 3f04bd8 at tt and
ff_cold (572 and 475 s against 554 and 471 s). `make dco-fine-table DCO_FINE_REF=FOLDER` then
prints every shift against blocks runs at CI's steps (`bench/stepshift.py`).
Note that `signoff sim` exits 1 on the rows missed at every corner, so the
target judges each run by the bench's own log. The bands run at T/100, not
T/60, because the frequencies move with the square of the step. T/30 against
T/60 moved them by up to 0.57 %, which leaves T/60 about 0.14 % from T/120,
over the 0.1 % resolution.

The CI run of commit 3f04bd8 (T/50) against `make -j2 dco-fine` on commit
1dcf7c6 (T/100), figures at tt, ss_hot and ff_cold:

| row | limit | T/50 | T/100 | largest shift | verdict at both | least margin, T/50 and T/100 |
|---|---|---|---|---|---|---|
| `dco_fmin` | at most 320 MHz | 182.72, 120.26, 269.08 | 183.02, 120.42, 269.59 | +0.51 MHz | met | 50.9 and 50.4 MHz (ff_cold) |
| `dco_fmax` | at least 640 MHz | 999.53, 673.16, 1457.93 | 1005.13, 677.19, 1465.67 | +7.74 MHz | met | 33.2 and 37.2 MHz (ss_hot) |
| `dco_overlap` | at least 3 % | 8.29, 9.17, 7.62 | 8.33, 9.24, 7.66 | +0.07 % | met | 4.62 and 4.66 % (ff_cold) |
| `dco_fine_step` | at most 0.1 % | 0.0657, 0.0734, 0.0639 | 0.0633, 0.0739, 0.0598 | -0.0042 % | met | 0.0266 and 0.0261 % (ss_hot) |
| `dco_start` | 0 | 0, 0, 0 | 0, 0, 0 | 0 | met | |
| `fine_monotonic` | 0 | 0, 0, 0 | 0, 0, 0 | 0 | met | |
| `fine_dnl` | at most 1 LSB | 1.48, 2.25, 1.88 | 1.43, 2.26, 1.39 | -0.49 LSB (ff_cold) | missed (pending) | |
| `fallback_floor` | at least 64 codes | 1024, 1024, 93 | 1024, 1024, 90 | -3 codes | met | 29 and 26 codes (ff_cold) |
| `lock_time` | at most 4 us | 2.93, 2.53, 2.93 | 2.93, 3.33, 2.93 | +0.80 us (ss_hot) | met | 1.07 and 0.67 us |
| `period_jitter` (tt) | at most 6 ps | 0.533 | 0.501 | -0.033 ps | met | 5.47 and 5.50 ps |
| `bw_adaptive` | 70 to 130 kHz | 94.2, 90.3, 97.1 | 89.2, 94.9, 96.2 | -5.1 kHz (tt) | met | 20.3 (ss_hot) and 19.2 kHz (tt) |
| `bw_fallback` | 700 to 1300 kHz | 939.2, 963.3, 1225.8 | 911.7, 955.2, 994.9 | -230.9 kHz (ff_cold) | met | 74.2 (ff_cold) and 211.7 kHz (tt) |
| `release_overshoot` | at most 0.25 % | 0.145, 0.178, 0.143 | 0.152, 0.171, 0.152 | +0.009 % | met | 0.072 and 0.079 % (ss_hot) |
| `droop_recovery` (stretch) | at most 2 us | 15.46, 15.06, 3.34 | 15.46, 15.06, 3.84 | +0.50 us (ff_cold) | missed | |

The review figures and the fit, with the same runs:

| figure | tt | ss_hot | ff_cold | resolution |
|---|---|---|---|---|
| shift of the 55 fine steps | -0.23 to +0.07 LSB | -0.11 to +0.07 LSB | -1.33 to +0.45 LSB | 0.1 LSB |
| shift of the 50 bit worths | -0.18 to +0.71 LSB | -0.26 to +0.10 LSB | -0.43 to +0.70 LSB | |
| shift of the 64 band frequencies | +0.16 to +0.68 % | +0.13 to +0.67 % | +0.19 to +0.68 % | 0.1 % |
| `f_640_mhz` | 646.48, 647.77 | 641.93, 643.09 | 647.64, 649.10 | |
| `carry_ps_per_ps` | 0.0760, 0.0828 | 0.0552, 0.0648 | 0.1142, 0.1178 | 0.005 |
| fitted figures within their resolution (`bench/convergence.py`) | 107 of 122 | 97 of 120 | 106 of 120 | |
| `run_time_s` | 554, 813 s | 432, 634 s | 471, 677 s | |

The fitted figures that moved too far are band frequencies (up to 0.68 %
against 0.5 %) and the carry term. The largest step shift, at ff_cold, is one
T/50 outlier: band 15, fine 255 to 256, read 2.881 LSB at T/50 and 1.553 at
T/100. That step alone set CI's `fine_dnl_lsb` of 1.88 at ff_cold. At T/100
the worst step there is band 31, fine 63 to 64 (2.393 LSB). The whole bench
took 634 to 813 s of one thread at T/100, within the 30 minutes a bench may
take, and CI still runs T/50. The same runs made earlier on commits 0c1f0a2
(tt, ss_hot) and af05cb9 (ff_cold), whose bench code is that of 1dcf7c6,
gave every figure the same.

The carry run is at T/100 in both, but its step and the times of its code
changes follow the band table's estimates (15.58 against 15.52 ps at tt).
Its term moved by 0.0068 ps/ps at tt and 0.0096 at ss_hot, over its 0.005
resolution. Between T/100 and T/200, where the band table moves by under
0.06 %, it moved by at most 0.0014 (below).

### Pair of the T/100 sweeps

The same bench at T/200 (`BLOCKS_DCO_STEPS=200 BLOCKS_BAND_STEPS=200 signoff
sim signoff/troughtrack.toml blocks --corner CORNER --out
build/signoff/dco_pair_CORNER`, commit 1dcf7c6) against T/100:

| figure | tt | ss_hot | ff_cold | resolution |
|---|---|---|---|---|
| largest shift of the DCO rows' figures | +0.43 MHz (`fmax_mhz`) | +0.30 MHz (`fmax_mhz`) | +0.58 MHz (`fmax_mhz`), -1 code (`floor_codes_below`) | |
| shift of the 55 fine steps | -0.025 to +0.040 LSB | -0.017 to +0.032 LSB | -0.016 to +0.023 LSB | 0.1 LSB |
| shift of the 50 bit worths | -0.11 to +0.03 LSB | -0.10 to +0.03 LSB | -0.09 to +0.03 LSB | |
| shift of the 64 band frequencies | +0.011 to +0.058 % | +0.008 to +0.059 % | +0.015 to +0.060 % | 0.1 % |
| `fine_dnl_lsb` | 1.429, 1.423 | 2.258, 2.243 | 1.393, 1.398 | 0.1 LSB |
| `carry_ps_per_ps` | 0.0828, 0.0825 | 0.0648, 0.0657 | 0.1178, 0.1192 | 0.005 |
| fitted figures within their resolution | 122 of 122 | 120 of 120 | 120 of 120 | |
| `lock_time_us` | 2.93, 2.93 | 3.33, 2.93 | 2.93, 2.93 | |
| `period_jitter_ps` | 0.501, 0.593 | | | |
| `bw_adaptive_khz` | 89.2, 92.7 | 94.9, 109.4 | 96.2, 96.1 | |
| `bw_fallback_khz` | 911.7, 1075.6 | 955.2, 1069.7 | 994.9, 857.7 | |
| `release_overshoot_pct` | 0.152, 0.122 | 0.171, 0.141 | 0.152, 0.139 | |
| `droop_recovery_us` | 15.46, 15.46 | 15.06, 15.06 | 3.84, 0.64 | |
| `run_time_s` | 813, 1192 s | 634, 1090 s | 677, 1169 s | |

Every DCO figure and the carry term hold at T/100. The model's rows do not
follow the fit so closely. Although every fitted figure at T/200 lies within
its resolution of T/100, `bw_fallback_khz` moves by 12 to 18 %, and
`bw_adaptive_khz` at ss_hot by 15 %. `lock_time_us` at ss_hot moves by one
step of 0.4 us. At ff_cold the droop case no longer trips the guard
(`model_droop_outputs_held_us` 0 against 2.275 us, dip -7.6 % against
-20.3 %), so `droop_recovery_us` falls from 3.84 to 0.64 us and the stretch
row is met there. Every other verdict is the same at T/200. The model's rows
therefore scatter with fits that differ by less than their resolution, by
about as much as they moved between T/50 and T/100. CI's `bw_fallback_khz` of
1226 kHz at ff_cold is the far end of that scatter (`signoff/pending`,
model-fit-scatter).

The `fine_loop` bench (row `bw_manual_exit`) measures its band's fine code in
a run of its own at T/50. With `BLOCKS_STEP_SCALE=2`, which puts that run at
T/100 and leaves its calibration runs as they are (`signoff sim
signoff/troughtrack.toml fine_loop --corner CORNER --out
build/signoff/fine_loop_t100_CORNER`, commit 1dcf7c6), the row read 1063.4,
926.8 and 1159.1 kHz at tt, ss_hot and ff_cold, against 1014.1, 1035.5 and
961.4 kHz in the CI run of 3f04bd8. It is met at both steps, with at least
141 kHz to the 700 to 1300 kHz limits at T/100.

### Inverter chain of `supply_track`

The chain runs 48 ns at a 10 ps step since commit 0a47312. Its pair against
5 ps, from the bench itself (`signoff sim signoff/troughtrack.toml
supply_track --corner CORNER -j 1` on commits 027d9ae and 0a47312), with
every DCO figure, the band and the fine code unchanged:

| corner | `chain_delay_ps` 5 ps, 10 ps | `ratio` 5 ps | `ratio` 10 ps | shift | resolution | holds |
|---|---|---|---|---|---|---|
| tt | 1660.2, 1661.3 | 0.97940 | 0.98094 | +0.0015 | 0.01 | yes |
| ss_hot | 2144.9, 2145.7 | 0.94618 | 0.94676 | +0.0006 | 0.01 | yes |
| ff_cold | 1372.1, 1373.4 | 1.07567 | 1.07695 | +0.0013 | 0.01 | yes |

The chain's run took 5.8-5.9 s of CPU against 10.3-10.6 s at the three
corners (medians of three runs of each). The whole bench took 58.5, 46.4 and
75.9 s before and 50.0, 37.1 and 78.9 s after (tt, ss_hot, ff_cold, user and
system time of `signoff sim -j 1`), a difference within the machine's load.
Its map and track runs keep their steps (the T/50 pair above).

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
runs take 9150, 8547 and 11442 time steps against 14686, 12644 and 18668. The
`dco_tune` runs with these windows are unlabelled in the history, from before
commit 42569d0.

## Blocks bench

Besides the DCO sweeps above, the blocks bench measures the supply steps at
T/50 and reads the carry term in a run of its own at T/100. The model's fit
takes its band table from the band sweeps and its bit and carry worths from
the fine sweeps, each worth scaled from its sweep's own span to the band
sweeps' span, since the two steps differ.

Before the DCO's sweeps moved into it, the bench fitted the model from
code-stepped runs of its own at T/50. Its pair at tt (T/50 against T/100), made
before commit 1e405e1 on the divider's schematic and unlabelled in the history,
moved 115 of its 118 fitted DCO figures by less than their resolution; bit 0
at band 8 (0.36 LSB), bit 2 at band 31 (0.33 LSB) and the carry term (0.0957
against 0.0812 ps/ps) did not. Those runs are gone: the bit worths now come
from the fine sweeps, whose pair is in the section above.

The carry term alone at band 17 read 0.0805, 0.0924 and 0.0947 ps/ps at 50,
100 and 200 steps a cycle, so it now runs at T/100. In the same unlabelled
runs the other parts held at half step by hand: TDC settling 222.6 to 215.9 ps, code register skew 5.05 to
4.69 ps, DCO white jitter 0.1232 to 0.1241 ps a cycle, divider 0.2098 to
0.2095 ps.

## Quadrature divider (`quad_mc`)

The deck holds the divider's clear (`rst_n`) until 1.5 ns, inside a low phase
of the clock, so every run starts from 00 at the same clock edge. It measures
from the second rise of CLK_I after the clear (the first after 9 ns), runs for
21 ns at a 12.5 ps step (125 steps of the 640 MHz input clock), and simulates
the drawn divider's extraction. In every one of the 155 runs (30 samples and
nominal devices at each of five corners) the last measured edge, the second
rise of CLK_Q, came by 20.1 ns.

### The measured cycle

Up to commit 027d9ae the divider woke in whatever state the operating point
left it, and the deck measured from the first rise of CLK_I after 8 ns in a
25 ns run. A synchroniser flop can sit near its metastable point in the
operating point and resolve a few nanoseconds later, and the pair's first
cycle after it is not steady. The first cycle after the clear is not steady
either, because its rise of CLK_I follows `en_s` rather than CLK_Q. The
windows below come from 25 ns runs of the old deck and 27 ns runs of the
cleared one at 10 ps, with the deck's measures repeated from each start (hand
decks made from the run folders of `signoff sim`). Each shift is the largest
over the 155 runs against the steady window:

| deck | window | duty | spacing | edge |
|---|---|---|---|---|
| free wake | first rise after 4 ns | 0.087 % | 0.45 deg (sf_cold, sample 3) | 0.06 ps |
| free wake | first rise after 5 ns | 0.0003 % | 0.0014 deg | 0.002 ps |
| cleared | first rise after the clear | 0.17 % | 0.87 deg (sf_cold, sample 23) | 0.09 ps |
| cleared | second rise, against the third | 0.0003 % | 0.0007 deg | 0.001 ps |

The free wake's first rise of CLK_I came as late as 7.3 ns (tt, sample 18),
so a window that starts before 8 ns depends on how late the synchroniser
resolves. The cleared deck's window starts at 11.85 to 12.26 ns in every run.

### The pair

The old deck (commit 027d9ae: free wake, from 8 ns, 25 ns at 10 ps) against
the new one (commit 52c8bd2: clear, second rise, 21 ns at 12.5 ps), every run
at every corner, with `signoff sim signoff/troughtrack.toml quad_mc --corner
CORNER -j 1` on each commit and the same `build/layout/quad.ext.spice`:

| figure | largest shift | at | resolution | holds |
|---|---|---|---|---|
| `duty_i_pct` | -0.0027 % | ff_cold, sample 25 | 0.01 % | yes |
| `duty_q_pct` | -0.0028 % | ff_cold, sample 20 | 0.01 % | yes |
| `iq_deg` | -0.0051 deg | tt, sample 15 | 0.01 deg | yes |
| `edge_ps` | +0.62 ps | ff_cold, nominal | 1 ps | yes |
| `power_mw` (review) | +0.014 mW | ff_cold, sample 21 | | |

The rows, as the two commits print them (duty and spacing as mean ± 3σ of
the 30 samples, the edge on nominal devices):

| corner | `duty_i` | `duty_q` | `iq_spacing` | `out_edge` |
|---|---|---|---|---|
| tt | 49.519…50.361 / 49.518…50.359 | 49.416…50.745 / 49.414…50.743 | 89.240…90.645 / 89.239…90.647 | 157.02 / 157.28 |
| ss_hot | 49.544…50.855 / 49.542…50.853 | 49.370…51.393 / 49.369…51.392 | 88.847…90.994 / 88.846…90.995 | 209.57 / 209.80 |
| ff_cold | 49.493…50.076 / 49.491…50.075 | 49.426…50.346 / 49.424…50.344 | 89.475…90.453 / 89.474…90.454 | 139.60 / 140.22 |
| sf_cold | 48.892…49.906 / 48.891…49.905 | 48.748…50.332 / 48.747…50.330 | 89.130…91.091 / 89.130…91.091 | 206.08 / 206.38 |
| fs_cold | 49.711…50.838 / 49.709…50.837 | 49.547…51.342 / 49.546…51.339 | 89.044…90.829 / 89.043…90.831 | 156.12 / 155.92 |

At the four crossing corners of `make crossing-blocks` (nominal devices,
`python3 bench/crossing_blocks.py quad_mc` on both commits) the largest
shifts were 0.0026 % of duty, 0.0005 deg and 0.62 ps (ff_cold_rc_high).

The step alone, on the cleared deck (nominal devices and samples 1 to 5 at
each corner, `ngspice` on the run folders' `run.sp` with the step edited),
moved duty by at most 0.0025 %, spacing 0.0035 deg and the edge 0.61 ps
(ff_cold, nominal). Against 5 ps on nominal devices:

| corner | figure | 5 ps | 12.5 ps | shift |
|---|---|---|---|---|
| tt | `duty_i_pct` | 49.9400 | 49.9371 | -0.003 % |
| tt | `iq_deg` | 89.9902 | 89.9902 | 0 |
| tt | `edge_ps` | 156.655 | 157.283 | +0.63 ps |
| ss_hot | `duty_q_pct` | 50.3266 | 50.3242 | -0.002 % |
| ss_hot | `edge_ps` | 209.357 | 209.803 | +0.45 ps |
| ff_cold | `duty_i_pct` | 49.7857 | 49.7809 | -0.005 % |
| ff_cold | `edge_ps` | 139.570 | 140.220 | +0.65 ps |
| sf_cold | `iq_deg` | 90.1405 | 90.1390 | -0.0015 deg |
| sf_cold | `edge_ps` | 205.932 | 206.378 | +0.45 ps |

Two samples at ff_cold (21 and 29) read a higher `power_mw` on the cleared
deck, in every window (1.2103 against 1.1904 mW for sample 21 at 10 ps).
After the free wake, the node between the two pfets of the first
synchroniser flop's slave keeper sat 0.41 V away from where the clear leaves
it. No device drives that node while the flop holds a 1. The cleared start
is the one the power-on reset gives the chip.

One run takes 2.7 s of CPU against 3.6 s (tt, nominal, median of six runs of
each, alternated on a machine loaded to 5-10), so the bench's 155 runs in CI
take about 0.75 of the time. The whole `signoff sim` at each corner
(31 runs, user and system time of `-j 1`):

| corner | commit 027d9ae | commit 52c8bd2 |
|---|---|---|
| tt | 134.6 s | 93.2 s |
| ss_hot | 95.1 s | 76.6 s |
| ff_cold | 112.1 s | 93.8 s |
| sf_cold | 134.7 s | 85.6 s |
| fs_cold | 110.7 s | 95.4 s |
| all five | 587 s | 445 s |

### Earlier pairs

The 10 ps step replaced 5 ps on the drawn divider (commit 82b4ed2). Its pair
on nominal devices, from the run folders of the CI run of commit 26b404c
(`ngspice` on each `run.sp` with signoff's `.spiceinit`, the step edited):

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
5 ps, and CI ran 155 of them (31 at each of five corners). These 2 ps figures
are unlabelled in the history, from before commit ed40ccb.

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

## Power-on reset (`por_ramp`)

The deck steps by at most 16 ns with `trtol=1`, so ngspice shortens its steps
only at the fast edges (`por_n` rises in about 2 ns) and keeps 16 ns on the
ramp and the flat stretches. A run takes 1727 time points on average, where
the 4 ns step took 6300. The run ends at 24 us, 1 us after the collapse's
supply is back, since `por_n` rises again by 23.13 us in every hand run
below (23.04 us at tt).

With the default tolerance the step sets the error. `release_v` is the
supply where `por_n` crosses VDD/2 on a ramp of 0.18 mV a nanosecond, and
with no time point on `por_n`'s edge the crossing can be placed up to half a
step away. At 8 ns `release_v` moved by up to 0.79 mV from 4 ns (`delay_ns`
by up to 4.7 ns), and at 16 ns by 1.09 mV on nominal devices, over the
resolution. The tight
tolerance puts time points on the edge. Against 4 ns with the default
tolerance, and against 2 ns, over nominal devices and samples 1, 2, 3 and 5
at tt (27, -40 and 125 C), ss_hot and ff_cold (both at -40 and 125 C) and
the two crossing corners, 45 runs in all (`ngspice` on `run.sp` from the
run folders of `signoff sim`, edited):

| step, tolerance | time points | `release_v` vs 4 ns | vs 2 ns | `hold_pct` vs 4 ns | `droop_trips` |
|---|---|---|---|---|---|
| 4 ns, default | 6300 | | 0.33 mV | | 0 |
| 8 ns, default | 3179 | 0.79 mV | 0.64 mV | 0.0017 % | 0 |
| 8 ns, `trtol=1` | 3266 | 0.33 mV | 0.18 mV | 0.0017 % | 0 |
| 12 ns, `trtol=1` | 2240 | 0.29 mV | 0.32 mV | 0.0020 % | 0 |
| 16 ns, `trtol=1` | 1727 | 0.48 mV | 0.45 mV | 0.0037 % | 0 |

The pair of the commit, the old deck (commit 027d9ae: 4 ns, 25 us) against
the new one (commit 5575348: 16 ns with `trtol=1`, 24 us), with `signoff sim
signoff/troughtrack.toml por_ramp --corner CORNER -j 1` on each commit at
tt, ss_hot, ff_cold, ss_hot_rc_low and ff_cold_rc_high. Given a corner,
signoff runs every row there, so each corner ran 91 runs (nominal devices,
and 30 samples at the corner's temperature, at -40 C and at 125 C), 455 in
all:

| figure | largest shift | at | resolution | holds |
|---|---|---|---|---|
| `release_v` | -0.58 mV | ff_cold, 125 C, sample 20 | 1 mV | yes |
| `hold_pct` | -0.0041 % | tt, 125 C, sample 9 | 0.1 % | yes |
| `droop_trips` | 0 | 0 in every run | | yes |
| `delay_ns` (review) | -3.3 ns | tt, sample 29 | | |
| `brownout_v` (review) | +2.5 mV | ff_cold, sample 2 | | |
| `rerelease_v` (review) | -9.9 mV | ff_cold, -40 C, sample 23 | | |

`rerelease_v` moves most at ff_cold, where `por_n` rises again while the
supply is still coming back at 1.89 V a microsecond. Between 4 and 2 ns it
moved by 4.8 mV, so it was never resolved to 1 mV. The rows as the two
commits print them:

| corner | `por_release` | `por_release_temp` | `por_hold` | `por_release_rc` |
|---|---|---|---|---|
| tt | 1.32211 / 1.32199 V | 1.2876…1.3632 / 1.2877…1.3632 V | 1.339…1.742 / 1.339…1.741 % | |
| ss_hot | 1.32853 / 1.32858 V | 1.3122…1.3958 / 1.3121…1.3958 V | 1.387…1.791 / 1.388…1.791 % | |
| ff_cold | 1.32529 / 1.32492 V | 1.2774…1.3400 / 1.2777…1.3397 V | 1.319…1.677 / 1.319…1.677 % | |
| ss_hot_rc_low | | | | 1.4631…1.5118 / 1.4630…1.5118 V |
| ff_cold_rc_high | | | | 1.2586…1.2814 / 1.2583…1.2812 V |

One run takes 0.55 s of CPU against 1.21 s (tt, nominal and a 125 C sample,
medians of six runs of each, alternated). The whole `signoff sim` at each
corner (91 runs, user and system time of `-j 1`):

| corner | commit 027d9ae | commit 5575348 |
|---|---|---|
| tt | 128.1 s | 57.8 s |
| ss_hot | 115.7 s | 48.9 s |
| ff_cold | 109.7 s | 49.5 s |
| ss_hot_rc_low | 118.9 s | 59.5 s |
| ff_cold_rc_high | 115.6 s | 50.2 s |

In CI the bench makes 243 runs: nominal devices at tt, ss_hot and ff_cold,
30 samples at -40 C and 30 at 125 C at each of them, and 30 samples at each
crossing corner.

The idle stretch between the ramp and the droop stays 2 us long, because
`static_uw` is read in its second microsecond and the delay capacitor is
still charging in its first (80 mV below the supply at 10 us). With the
droop at 11 us, `static_uw` read 4.282 against 4.200 uW at tt, and the run
would save 62 of its 1727 time points.

## Other short decks

`quad_gate` runs at 400 ps with `trtol=1`. At its former 100 ps step with
the default truncation control it did not hold its own pair: halving the
step raised `short_pulse` by 0.0089 of an output period (56 ps) at tt. With
`trtol=1` the step is held by the limit alone, and 400 ps against 200 ps
moves `short_pulse` by at most 0.0006, while both lie within 0.001 of the
50 ps run. Runs of the deck from `signoff sim`'s run folders (commit 027d9ae,
nominal devices) with the step edited:

| corner | 50 ps | 100 ps (the former deck) | 200 ps | 200 ps, `trtol=1` | 400 ps, `trtol=1` (the deck) |
|---|---|---|---|---|---|
| tt | 0.4981 | 0.4892 | 0.4911 | 0.4991 | 0.4990 |
| ss_hot | 0.4960 | 0.4921 | 0.4860 | 0.4966 | 0.4965 |
| ff_cold | 0.4947 | 0.4873 | 0.4880 | 0.4975 | 0.4976 |
| CPU, tt | 22.6 s | 14.1 s | 11.7 s | 21.3 s | 20.6 s |

`early_pulses` was 0 and `release_ns` moved by under 0.2 ns in every run.
The deck itself at 400 ps with `trtol=1` gave 0.4990, 0.4965 and 0.4976 at
tt, ss_hot and ff_cold (`signoff sim signoff/troughtrack.toml quad_gate
--corner tt,ss_hot,ff_cold` on commit e2ffe05 with the deck changed), the
table's figures. It costs about 6 s more a run, 40 s in CI with the fault that
reruns it.

`ref_edge` (one run a corner, about 12 s of CPU at tt, most of it in its two
5.5 ns edges at 10 ps) and `codereg_skew` (3.6 s a run at tt, ten runs in CI
with its temperatures and its planted fault) take too little of CI to be
worth a new pair, and were left as they are.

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

### Where the bench's time goes

Each ngspice run prints its statistics (`rusage all`), and the bench notes
each run's wall time. A run at tt of commit 027d9ae (`signoff sim
signoff/troughtrack.toml tdc_sweep --corner tt`, on a machine loaded to
about 4) spent it as follows:

| run | simulated | time points | Newton iterations | ngspice |
|---|---|---|---|---|
| search (DCO and one driver) | 100.4 ns | 3000 | 12514 | 20 s |
| calibration (DUT and nine drivers) | 93.8 ns | 3227 | 15684 | 52 s |
| sweep (DUT and edge generator) | 262.2 ns | 7757 | 45465 | 222 s |

The sweep run cost 4.7 ms an iteration against about 3.3 ms for the
calibration, which simulates the same DUT, and the difference was the edge
generator (`doc/failures.md`, "the edge generator cost two fifths of the
sweep run").

### Cuts tried

A hand run below is the first 40 ns of the tt sweep deck of that run, run
with ngspice by hand in a copy of its run folder, the variants side by side.

| cut | run | result | made |
|---|---|---|---|
| save only the 39 vectors the bench reads | hand run | the same data file, 57 s against 56 s | no |
| `reltol` 5e-3 or 1e-2 in place of 3e-3 | hand run | 5405 and 5734 iterations against 5526, no faster, because the step sits at its 40 ps limit | no |
| `vntol=1e-4` or `abstol=1e-9` | hand run | 5364 and 5518 iterations against 5526, within the machine's scatter | no |
| `bypass=1` | | already set | |
| edge generator on a counter, trains as linear sources, operating point from the ring's stop state | three corners, below | sweep 37372 iterations against 45465 at tt, 3.3 ms an iteration against 4.7 ms | yes, commit 2bdb8d7 |
| calibration of 4 cycles, the last three measured | tt, the bench's calibration run again with `CAL_CYCLES` and `CAL_SETTLE` changed, on the search of a 2bdb8d7 run | f640 at band 15, fine 1023 (a step that slows the ring) measured 1283 ps for 1560 ps, probe offsets -32 to +30 ps | no |
| calibration of 5 cycles, the last three measured | the same | that configuration 1486 ps for 1560 ps, its phase offsets moved up to 29 ps | no |
| two cycles of settling after each code step in the sweep run, not three | three corners, below | 247 ns against 262 ns at tt | yes, commit b4e3c5f |

Fewer saved vectors and looser tolerances do not pay, because the cost lies
in evaluating the devices at each iteration. A coarser step was not tried on
the sweep (see above). The calibration needs three settled cycles, so its
dwell stays. The sweep's edges follow the taps through their lines, and its
probes come after the sixteen centre edges, so the sweep needs no settled
period. The boundary run places its edges from where the probes landed and
keeps three cycles.

### Pairs of the cuts

Every figure of the bench, `signoff sim signoff/troughtrack.toml tdc_sweep
--corner C` on each commit. The count is judged, and it was 0 of 193 edges
in every run and every configuration. The same commit gives the same
figures run to run.

| figure | tt 027d9ae | tt 2bdb8d7 | tt b4e3c5f | ss_hot 027d9ae | ss_hot 2bdb8d7 | ss_hot b4e3c5f | ff_cold 027d9ae | ff_cold 2bdb8d7 | ff_cold b4e3c5f |
|---|---|---|---|---|---|---|---|---|---|
| `count_errors` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `edges_tested` | 193 | 193 | 193 | 193 | 193 | 193 | 193 | 193 | 193 |
| `q_settle_ps` | 403.3 | 389.8 | 376.6 | 571.7 | 619.0 | 658.8 | 906.6 | 375.2 | 262.2 |
| `q_read_margin_ps_min` | 258 | 271 | 336 | 248 | 170 | 130 | 226 | 393 | 397 |
| `tdc_power_uw` | 79.4 | 79.7 | 80.9 | 61.6 | 61.7 | 63.0 | 103.8 | 152.4 | 101.6 |
| `prediv_power_uw` | 634.9 | 634.7 | 665.7 | 390.9 | 390.8 | 425.7 | 1084.4 | 1079.1 | 1109.2 |
| `ref_edge_ps_median` | 109.1 | 110.3 | 111.1 | 136.1 | 135.6 | 136.2 | 97.3 | 101.6 | 101.5 |
| `ref_edge_ps_max` | 113.4 | 117.6 | 116.8 | 139.6 | 138.4 | 138.1 | 102.3 | 103.8 | 104.3 |
| `ref_delay_ps_min` | 268.7 | 268.3 | 268.7 | 332.2 | 324.7 | 326.1 | 227.5 | 225.5 | 227.5 |
| `ref_delay_ps_max` | 313.2 | 313.4 | 313.4 | 379.6 | 379.5 | 379.7 | 258.8 | 259.0 | 259.6 |
| `probe_offset_ps_min` | -8.2 | -7.9 | -7.2 | -69.3 | -69.3 | -69.3 | -9.4 | -7.7 | -9.7 |
| `probe_offset_ps_max` | 6.5 | 6.6 | 5.6 | 2.6 | 2.2 | 2.7 | 2.6 | 2.4 | 2.7 |
| `a_settle_frac_max` | 0.254 | 0.254 | 0.255 | 0.220 | 0.220 | 0.219 | 0.304 | 0.307 | 0.306 |
| `sweep_gap_16ths_max` | 2.47 | 2.47 | 2.46 | 2.41 | 2.37 | 2.37 | 2.58 | 2.55 | 2.54 |
| `sweep_off_centre_ps_min` | -32.1 | -33.6 | -33.1 | -70.9 | -71.2 | -72.0 | -24.7 | -24.3 | -23.2 |
| `sweep_off_centre_ps_max` | 28.7 | 28.7 | 28.8 | 19.5 | 19.3 | 19.6 | 25.6 | 25.7 | 26.3 |
| top band, fine 1023 (MHz) | 998.3 | 997.3 | 997.3 | 675.0 | 674.6 | 674.6 | 1444.4 | 1441.7 | 1441.9 |
| sweep run, simulated | 262 ns | 262 ns | 247 ns | 301 ns | 301 ns | 284 ns | 272 ns | 272 ns | 257 ns |
| sweep run, Newton iterations | 45465 | 37372 | 35391 | 44417 | 37574 | 35626 | 56888 | 48584 | 46745 |

The other measured frequencies moved by at most 0.4 MHz, except the top
band at fine 0 (902.7, 901.5 and 901.4 MHz at tt, 1314.9, 1312.3 and
1311.1 MHz at ff_cold). The simulated ring runs a little faster where the
run takes more time points, and the old register added time points at every
step.

Three kinds of review figure rest on single near-coincidences, and they
move between runs that differ in nothing that matters:

- `q_settle_ps` and `q_read_margin_ps_min` come from the one sampler that
  resolves last, which sampled its tap or counter bit close to its
  threshold. With only the `.nodeset` added to 027d9ae, the tt run ended on
  the false operating point, its ring started 1.9 ns later, and the two
  moved from 403.3 to 376.2 ps and from 258 to 348 ps.
- `tdc_power_uw` and `prediv_power_uw` depend on the word held by the hold
  edge and on the counter's state over the window. At ff_cold the word held
  by 027d9ae and 2bdb8d7 differs in one phase bit (0x8a38f against 0x8a39f,
  the same decoded phase), which alone moves the TDC's power during the hold
  from 42.5 to 131.9 uW.
- `ref_edge_ps_*` is read between time points 40 ps apart on an edge of
  about 100 ps. The old register's steps added time points near some edges.

At ss_hot the read margin came nearer the bench's 100 ps guard: 130 ps on
b4e3c5f. In every run the longest settling there follows sweep edges at f480
(band 22, fine 0), where the phase samplers settle 0.5 to 0.66 ns after ref
and the next edge comes 0.79 to 0.83 ns later. The new generator lands those
edges 1 to 2 ps earlier than the old one did, where they were planned, so
they sample slightly nearer the tap's threshold.

### Operating point

Since commit d1fc5b3 the long runs step the sources where their operating
point does not solve directly, which only ff_cold does, so that the ring
starts from its stop state there too (`doc/failures.md`, "the sweep run
started from a false operating point"). At tt and ss_hot every figure stayed
as on 3f04bd8. At ff_cold these moved (`signoff sim
signoff/troughtrack.toml tdc_sweep --corner ff_cold` on each commit):

| figure | ff_cold 3f04bd8 (false start) | ff_cold d1fc5b3 |
|---|---|---|
| `count_errors` of `edges_tested` | 0 of 193 | 0 of 193 |
| `q_settle_ps` | 262.2 | 240.1 |
| `q_read_margin_ps_min` | 397 | 396 |
| `tdc_power_uw` | 101.6 | 95.5 |
| `prediv_power_uw` | 1109.2 | 1101.3 |
| `ref_delay_ps_min`, `_max` | 227.5, 259.6 | 225.2, 261.5 |
| `probe_offset_ps_min`, `_max` | -9.7, 2.7 | -8.3, 3.4 |
| `sweep_off_centre_ps_min`, `_max` | -23.2, 26.3 | -24.1, 28.1 |
| top band, fine 0 and 1023 (MHz) | 1311.1, 1441.9 | 1311.9, 1442.0 |
| sweep run, Newton iterations | 46745 | 46073 |

The other figures stayed within 0.2 MHz, 0.4 ps or 0.001. These are the
kinds of figure that the pairs above move between runs of no consequence.

### Boundary edges (`make tdc-boundary`)

The boundary run adds 16 edges a configuration, 5 ps either side of each
tap's rise, placed from where the sweep run's probes landed, and judges each
where it landed against the run's own crossings. The CI bench `tdc_sweep`
runs it at every corner since commit 531bbcd; before, it ran outside CI. The
three commands of `make tdc-boundary` were run side by side on commit
ae0bde3, on a machine loaded to about 5:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `count_errors` of `edges_tested` | 0 of 321 | 0 of 321 | 0 of 321 |
| boundary edges within 5 and 10 ps before a tap's rise | 36, 64 | 36, 60 | 36, 63 |
| boundary edges within 5 and 10 ps after a tap's rise | 30, 64 | 26, 60 | 32, 65 |
| `boundary_period_shift_pct` | 0.037 | 0.051 | 0.050 |
| `cpu_time_s` | 296 s | 307 s | 401 s |

The sweep run's figures equal those of the CI bench on the same code, but
for `q_settle_ps` and `q_read_margin_ps_min` at ff_cold, which here take the
boundary run's words too. At ff_cold's top band (1442 MHz) the plan took its
bridge trains (`doc/failures.md`, "the boundary plan found no path at
ff_cold's top band"), 72 states against 17 to 36 at the other
configurations. On commit 611c12f the same run had given 0 count errors of
321 edges at tt and ss_hot, in 1658 and 1781 s before the bench's cuts, and
no figure at ff_cold.

The CI bench with the boundary run (`signoff sim signoff/troughtrack.toml
tdc_sweep --corner tt,ss_hot,ff_cold -j 3` on a clone of commit 531bbcd,
after the drawn divider's output clamps, machine loaded to about 4) gave 0
count errors of 321 edges at every corner, with 35, 36 and 25 edges within
5 ps before a tap's rise and 27, 26 and 33 after (tt, ss_hot, ff_cold), in
275, 280 and 360 s of one thread.

### Run times

CPU time of the whole bench, as it prints it (`cpu_time_s`), the old and the
new commit run side by side on the same machine:

| corner | 027d9ae | 2bdb8d7 | b4e3c5f | load |
|---|---|---|---|---|
| tt | 295 s | 202 s | | about 4 |
| tt | 287 s | | 222 s | 2 to 4 |
| tt | 350 s | | 216 s | 10 to 12 |
| ss_hot | 296 s | 211 s | | about 4 |
| ss_hot | 317 s | | 208 s | 3 to 12 |
| ff_cold | 460 s | | 291 s | 10 to 12 |

Over its four pairs, b4e3c5f took 937 s against 1414 s, a third less, and
its sweep runs took 628 s against 1104 s. Pairs on the same commits scatter
by about a tenth with the machine's load, so the Newton iterations in the
pairs table above are the steadier measure of the work.

The source stepping of commit d1fc5b3 and the bridges and judging options
that followed left the CI bench's work where it was. Three corners run side
by side on commit 3f04bd8, then on 27be664, each on a machine loaded to
about 5:

| corner | 3f04bd8 | 27be664 | sweep run, Newton iterations |
|---|---|---|---|
| tt | 199 s | 200 s | 35391 and 35391 |
| ss_hot | 204 s | 173 s | 35626 and 35626 |
| ff_cold | 277 s | 223 s | 46745 and 46073 |
