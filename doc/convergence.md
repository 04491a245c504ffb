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
