# troughtrack — adaptive fabric clock (SKY130)

troughtrack is clocking IP for the network on chip of a switch ASIC, at
transistor level on the open SKY130 kit: a digital frequency-locked loop whose
ring DCO (320–640 MHz) runs from the fabric's own supply, so that its period
stretches with the fabric's logic on a supply droop. An embedded TDC (eight
ring phases sampled by TSPC flops, beside a ÷64 predivider whose bits join the
count) measures the DCO against a 40 MHz reference; reference-rate logic in
SystemVerilog closes the loop through a proportional-integral filter with two
gears (100 kHz adaptive, 1 MHz fallback) and a first-order ΔΣ on a 10-bit fine
code; a Johnson ÷4 gives the fabric 0° and 90° clocks at 80–160 MHz.
The statement of work is `../shared/specification.md`, the plan
`../shared/architecture.md`, the review findings `../shared/design-review.md`.

## Block diagram

```
REF_IN ─► refbuf ─► ref_clk ──────────────┬──────────────► logic (40 MHz, rtl/)
                                          ▼                   │ band[4:0] fine[9:0] quad_en
        ┌──────────── dco (4 pseudo-differential stages) ◄────┘
        │  ph[7:0] ─────────────────► tdc: 20 TSPC samplers ─► tdc_q[19:0] ─► logic (falling edge)
        │  ph0, ph4 ─► prediv ÷64 (A on ph0, B = A retimed on ph4) ─┘
        │  ph0 ─► quad: Johnson ÷4 + output buffers ─► CLK_I, CLK_Q (0.5 pF each)
por ─► por_n ─► logic reset (with RST_N), dco en, prediv reset
all blocks on VDD (the fabric's supply) / VSS
```

| file | what it is |
|---|---|
| `spice/dco.spice` | ring DCO: 8 half-stages of binary-weighted tristate units, `band[4:0]`, `fine[9:0]` |
| `spice/prediv.spice` | ÷64 counter A on ph0, register B = A captured on ph4 |
| `spice/tdc.spice` | 20 TSPC samplers on one balanced `ref` tree |
| `spice/quad.spice` | static master-slave Johnson ÷4, `en` active high, tapered output buffers |
| `spice/refbuf.spice` | Schmitt reference input buffer |
| `spice/por.spice` | power-on reset |
| `spice/troughtrack.spice` | the top: wires the six blocks with wire loads (not a signoff cell) |
| `spice/behav/` | behavioural versions of the blocks, same ports (fast regression) |
| `rtl/` | reference-rate logic: phase decode, PI filter, ΔΣ, TARGET clamp, minimal control |
| `bench/` | benches: `dco_tune.py`, `tdc_sweep.py`, `loop.py`, `logic_tests.sh`, decks `quad_mc.sp`, `ref_edge.sp`, `por_ramp.sp`; `fine_skew.py` (no row yet: second review, case 5) and `behav.py` |
| `sizing/` | device and unit-cell tables that every first-cut size cites (generated) |
| `model/` | Python model of the loop (so far: the phase decode reference) |
| `signoff/` | sign-off configuration, the locked limits, and `pending` |
| `docs/` | `failures.md`, `review.md`, `sequencer.md`, `plots/` (generated PNGs and their generator), `attempts/` |

## Results

Every figure below was made by one run: the CI run of `.ci/run` on a clean
clone of commit `1954b80` on 2026-12-20 (`signoff run
signoff/troughtrack.toml`, verdict SIGNOFF OPEN, wall time 2694 s on 8
cores; the CI run of commit `a194412` earlier that day gave the same
figures). All are transistor schematics with wire loads on routed nets
("schematic"); nothing is extracted yet, and no figure comes from a model.
Duty cycle and I/Q spacing are the mean ± 3σ of 30 fixed-seed mismatch
samples at each corner; the others are one run at each corner.

| row (limit) | bench | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| DCO lowest frequency, MHz (≤ 320) | `dco_tune` | 198.7 | 143.9 | 268.1 | met |
| DCO highest frequency, MHz (≥ 640) | `dco_tune` | 1083 | 821.3 | 1429 | met |
| least band overlap, % (≥ 3) | `dco_tune` | 14.8 | 17.4 | 13.7 | met |
| largest fine step, % of period (≤ 0.1) | `dco_tune` | 0.078 | 0.094 | 0.087 | met |
| start failures (0) | `dco_tune` | 0 | 0 | 0 | met |
| fine codes of band 0 below 282.5 MHz (≥ 64; own row, issue 4 case 2) | `dco_tune` | 721 | 1488 | 93.6 | met |
| TDC count errors over 385 edges (0) | `tdc_sweep` | 0 | 0 | 0 | met |
| TDC word settled after the ref edge, ps (figure) | `tdc_sweep` | 473 | 622 | 499 | — |
| CLK_I duty, % (48.5–51.5) | `quad_mc` | 49.74–50.33 | 49.90–50.86 | 49.62–50.00 | met (sf_cold 49.19–49.80, fs_cold 49.82–50.62) |
| CLK_Q duty, % (48.5–51.5) | `quad_mc` | 49.78–50.36 | 49.97–50.91 | 49.63–50.02 | met (sf_cold 49.20–49.82, fs_cold 49.86–50.65) |
| I/Q spacing, ° (88–92) | `quad_mc` | 89.40–90.68 | 88.99–91.09 | 89.63–90.46 | met (sf_cold 89.39–90.79, fs_cold 89.20–90.93) |
| output edge into 0.5 pF, ps (≤ 300) | `quad_mc` | 148 | 197 | 133 | met (sf_cold 197, fs_cold 147) |
| reference buffer edge, ps (≤ 150) | `ref_edge` | 75.1 | 108.0 | 65.7 | met |
| POR release on a 10 µs ramp, V (1.2–1.55) | `por_ramp` | 1.391 | 1.324 | 1.422 | met |
| POR trips on a 90 mV, 1 µs droop (0) | `por_ramp` | 0 | 0 | 0 | met |
| closed-loop frequency error, last 16 of 48 cycles, % (±0.25) | `loop` | −0.0027 | −0.0292 | +0.0156 | met |
| closed-loop start error, % (figure; 2 % below target asked) | `loop` | −2.47 | −2.30 | −2.29 | — |
| closed-loop settling to ±0.5 %, reference cycles (figure) | `loop` | 11.5 | 10.6 | 10.5 | — |
| power, DCO at 640 MHz, both outputs into 0.5 pF, mW (≤ 7, tt) | `loop` | 5.71 | 5.30 | 6.21 | met |
| logic test failures (0) | `logic_tests` | 0 (20 tests) | | | met |
| supply tracking, lock time, jitter, bandwidths, release overshoot, model agreement, logic flow | — | | | | not built yet: `signoff/pending` |

Plots of the same run, drawn by `docs/plots/plots.py` (`make plots`; the PNG
files are generated):

![DCO tuning: every band at fine 0 and 1023, three corners](docs/plots/dco_tuning.png)

![Closed loop: one-cycle frequency error and fine code after the switch to the 1 MHz gear, three corners](docs/plots/lock_transient.png)

The planted fault `tests/faults/tdc_select_swapped.patch` (the phase decode's
A/B count select swapped) was caught by `logic_tests` in the same run.

## Commands

Two commands do all the set-up on a fresh machine (they build `build/venv`
from `requirements.txt` first):

```
make          # the closed-loop run at tt: transistors + RTL in d_cosim, prints its figures
make test     # what CI runs: RTL tests, signoff run, the pending list, the wall time
```

and, while designing:

```
make sim BENCH=dco_tune CORNER=tt     # one bench at one corner (signoff sim)
make behav                            # the closed loop on behavioural blocks
make rtl-test                         # the cocotb tests of the logic
make sizing                           # regenerate the sizing tables
make plots LABEL="..."                # redraw docs/plots/*.png from the last `make test`
```

`.ci/run` installs what the project uses and calls `make test`.

## Tools this project needs

- **signoff** (`signoff help`), the project's sign-off command, on PATH. It is
  not part of this repository. `make test` runs `signoff run
  signoff/troughtrack.toml`, whose last line is the verdict: only a last line
  of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failure stands on
  `signoff/pending`; CI accepts it and prints that list, but it is not a
  sign-off.
- ngspice 45 with XSPICE and `d_cosim` (Icarus back end `ivlng.so`), Icarus
  Verilog 13, Yosys, the SKY130 kit at `$PDK_ROOT/sky130A`, and Python 3.11
  (packages pinned in `requirements.txt`).

## What is not done

Everything unmet or not yet built stands in `signoff/pending`, which CI
prints: the sequencer, band search, gain calibration, lock detection and
register block (their rules are in `docs/sequencer.md`), the edge-by-edge model
and its rows, the supply-tracking bench, the logic's flow, and the drawn
quadrature divider. Design failures and their fixes are in
`docs/failures.md`; the review findings and the runs that answer them in
`docs/review.md`.
