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
| `bench/` | benches: `dco_tune.py`, `tdc_sweep.py`, `loop.py`, `logic_tests.sh`, decks `quad_mc.sp`, `ref_edge.sp`, `por_ramp.sp`, and `behav.py` |
| `sizing/` | device and unit-cell tables that every first-cut size cites (generated) |
| `model/` | Python model of the loop (so far: the phase decode reference) |
| `signoff/` | sign-off configuration, the locked limits, and `pending` |
| `docs/` | `failures.md`, `review.md`, `sequencer.md`, `attempts/` |

## Results

RESULTS_TABLE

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
