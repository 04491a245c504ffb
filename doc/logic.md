# Reference-rate logic

The logic (`rtl/`, top `troughtrack_logic`) runs on `ref_clk` at 40 MHz. It
captures the TDC word on the falling edge of `ref_clk`, decodes it into a
phase in eighths of a DCO cycle, and steers the DCO's band and fine code so
that the phase advances by 128·N_eff eighths every 16 cycles, where N_eff is
TARGET less the guardband in fallback mode. The next code goes to the code
register `codereg` beside the DCO, which takes it on the following rising edge
of `ref_clk`. The logic keeps a shadow copy of that code.

## Registers

You write the registers through `reg_we`, `reg_addr` and `reg_wdata`, and read
them on `reg_rdata`.

| addr | name | fields | reset |
|---|---|---|---|
| 0 | CTRL | [1:0] mode (0 manual, 1 adaptive, 2 fallback, 3 manual like 0); [7:2] lock threshold trim t, signed: the threshold is (41 + t)/16384 of 128·N_eff; [13:8] loss-of-lock trim t, signed: (41 + t)/4096 of 128·N_eff | 0x0001 (adaptive) |
| 1 | TARGET | [10:0] N in 5.6 format; the whole word is clamped to 8.0–16.0 | 0x0400 (16.0) |
| 2 | GUARD | [3:0] guardband gb in 1/128 of N, used in fallback | 0 |
| 3 | MANUAL | [14:10] band, [9:0] fine code in manual mode | 0x4200 |
| 4 | GAIN_FAST | 1 MHz gear: [3:0] Ki mantissa m, [6:4] Ki shift s, Ki = m·2^s/32 LSB an eighth; [11:8], [14:12] Kp the same way, taken in whole LSB up to 7. Reads back the Ki in use. A write sets `gain_valid`, and every calibration replaces Ki with the reset value scaled by the measured span | 0x004B |
| 5 | GAIN_SLOW | 100 kHz gear, same fields | 0x001C |
| 6 | STATUS | read only: [0] lock, [1] loss of lock, [2] saturation, [3] clamp (I_ref frozen), [4] `cal_fail`, [5] `gain_valid`, [6] TARGET clamped, [7] `quad_en`, [11:8] retries, [15:12] sequencer state (0 settle, 1 hold, 2 search, 3 and 4 calibration, 5 acquire, 6 locked, 7 manual) | |
| 7 | CODE | read only: [14:10] band, [9:0] fine code, as the code register holds them | |

## Loop

The loop is first order with a latency of D = 3 reference cycles:
T(z) = g·z^-3 / (1 − z^-1 + g·z^-3). The 1 MHz gear uses g = 0.110 (1.03 MHz) and
the 100 kHz gear g = 0.0150 (99 kHz). With the nominal DCO gain K = 0.020 eighth a
reference cycle for one fine LSB (a 100 kHz LSB, 41/2048), the reset Ki is 5.5 and 0.75
LSB an eighth. The integral gain Ki is a 4-bit mantissa and a shift,
so the half cycle after the falling-edge capture holds only the decode and one
subtraction. Kp is 0 in both gears by default, because a proportional path
lowers the bandwidth at a given g and peaks above about 0.5. The phase error is
limited to −8 to +7 eighths a cycle.

## Start-up

After reset the sequencer passes through these states:

1. Settle: two 16-cycle counts taken 8 cycles apart must agree within
   0.244 %, and N_eff must have been computed from the registers. Counts are
   compared from the third half window on, and after 32 half windows
   (256 cycles) the sequencer goes on without agreement.
2. Band search: a binary search over the 32 bands at N_eff, with the fine code
   at half range (4 + 4×3 cycles).
3. Gain calibration: the fine code is set 128 codes below and above mid range
   for 11 cycles each, and the phase of the last 8 is summed. The span must
   lie within half to twice its nominal 41 eighths (20 to 82). Otherwise the
   calibration is tried once more, and then `cal_fail` is set and the reset
   Ki values are used.
4. Acquire in the 1 MHz gear.
5. Lock after 2 consecutive good 16-cycle windows. A window is good when its
   phase lies within the lock threshold less one eighth, or within 2 eighths
   where that is larger, because a window's sum can read one eighth off.
   Loss of lock comes after 8 windows in a row outside the loss threshold.
6. A bumpless shift to the gear of the selected mode, the integrator kept.

`quad_en` is low from reset and before every search and calibration, and
rises at lock, so the fabric never sees a probe frequency. In manual mode the
outputs run at once at the MANUAL code. A write to CTRL, TARGET or GUARD that
leaves N_eff in its step of 0.5 or moves it into a neighbouring step (every
move under 0.5, and some under 1.0) is slewed in the 1 MHz gear with the
outputs running. A larger move holds the outputs and runs the search and
calibration again.

A watchdog re-runs search and calibration when the fine code stays within
1/16 of either end of its range for 16 cycles, or when no lock comes within
128 cycles of acquisition. The end zone is not counted while the upward clamp
holds I_ref frozen: a code pinned at the top then is a supply droop, and a
search in it would fit the band to the low supply. A lasting drop is searched
once the freeze ends. STATUS counts the retries, and after the 15th the
watchdog no longer acts until the next reset.

Leaving manual mode keeps the manual band and calibrates around the manual
fine code with the outputs held. A manual fine code within 128 codes of
either end cannot be calibrated around, so `cal_fail` is set at once and the
reset Ki values are used. If `gain_valid` is set, the loop instead acquires
from the manual code at once with the outputs running.

## Upward clamp

While locked, the integrator may exceed I_ref, its own average over 32
windows (12.8 µs), by at most H. H is 15/16 of the guardband in fallback and
0.15 % in adaptive, and never below 0.1 %. Once the clamp acts, I_ref is
frozen for 12.0–12.4 µs, and the clamp holds through a loss of lock during a
droop.

## Physical implementation

The logic is placed and routed by the stock OpenROAD flow
(OpenROAD-flow-scripts, platform sky130hd) from `flow/`. You run it with
`make flow`, which writes the routed and filled layout to
`build/flow/results/sky130hd/troughtrack/base/6_final.*`. Yosys reads the
SystemVerilog through its slang front end, and the flow maps it onto
sky130_fd_sc_hd.

| Item | Setting |
|---|---|
| Floorplan | square core at 40 % utilisation, 60,470 µm², pins placed by the flow |
| Placement density | 0.60 |
| Timing corners | ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), both repaired in one run |
| Repair margins | 0.2 ns setup, 0.1 ns hold |
| Clock tree | clkbuf_8 only, clusters of up to 30 sinks within 100 µm, no dummy loads |
| Fill | fill_1 to fill_8, no decap cells |

The kit has no Liberty view at 1.71 V and 125 C or at 1.89 V and -40 C. The
slow view at 1.60 V and 100 C is slower than ss_hot, and the fast view at
1.95 V and -40 C is faster than ff_cold, so the two views bound the analog
corners.

### Constraints

`flow/constraint.sdc` holds the figures below, each with its source beside
it. A derate of 1.05 late and 0.95 early applies to every cell and net.

| Port | Constraint | Source |
|---|---|---|
| `ref_clk` | 25 ns, 150 ps edges | 40 MHz reference, `ref_edge` limit |
| `tdc_q` | input 0.65 ns max, 0.10 ns min | `q_settle_ps` of `tdc_sweep` at ss_hot (622 ps) |
| `band_d`, `fine_d` | output 0.04 ns max, -0.15 ns min, 22 fF | codereg's setup (32 ps) and hold (142 ps) at ss_hot, 100 µm of wire |
| `reg_we`, `reg_addr`, `reg_wdata` | input 5.0 ns max, 0.1 ns min | bus master on `ref_clk`, a fifth of the cycle |
| `reg_rdata`, `lock`, `lol`, `quad_en` | output 5.0 ns max, 0 min, 20 fF | a fifth of the cycle |
| `rst_n` | 25 ns max delay, no hold check | asynchronous, released through `rst_sync` |

`phase_meter` captures the decoded TDC phase on the falling edge, so the
paths from `tdc_q` to that capture, and from it to the rising-edge flops,
are half-cycle paths. OpenSTA times both, and the bench fails if either is
missing. Port delays count from `ref_clk` at the port, which is also the
clock at codereg's pin, so the logic's own clock tree adds to the code path.

The code register's setup and hold come from `bench/sta/codereg_setup.sp`,
a hand-run ngspice deck at ss, 1.71 V and 125 C. One flop of
`spice/codereg.spice` is driven by a sky130_fd_sc_hd__buf_2 into 20 fF. A
bisection on the data's offset from the clock finds the latest change that
keeps clk-to-q within 10 % of its value at 2 ns of setup, and the earliest
change after the edge that the flop no longer takes, for rising and falling
data. You run it by replacing `{PDK_ROOT}` and `{ROOT}` in the deck and
calling `ngspice -b` (about 14 minutes of one thread).

### Checks

The `logic_flow` bench (`bench/logic_flow.py`) runs the whole flow on one
thread in its run folder, then checks the result:

| Figure | How it is made |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | OpenSTA on the routed netlist with OpenRCX's `6_final.spef`, one Liberty corner a session, propagated clocks; the worse of slow and fast |
| `drc_errors` | markers of the kit's KLayout deck `sky130A_mr.drc` (FEOL, BEOL, off-grid) on a copy of `6_final.gds` whose pin shapes (datatype 16) are copied to drawn metal (datatype 20) |
| `lvs_errors` | Magic's extraction of `6_final.gds` against a powered netlist written from `6_final.odb` in Netgen, with the cells' SPICE from the kit |
| `antenna_violations` | pins in violation from `check_antennas` on `6_final.odb` |
| `core_area_um2`, `cells` | core box, and instances other than fill, taps and decaps |
| `power_adaptive_mw`, `power_fallback_mw` | OpenSTA's `report_power` at tt_025C_1v80 on the routed netlist and its extraction, with the activity of that case's window |
| `power_mw` | the higher of the two |
| `power_window_us` | length of the window |
| `power_vectorless_mw` | the same report with OpenSTA's default activity (inputs at 0.1 of the clock, propagated), for comparison |
| `flow_seconds` | the flow's wall time on one thread |

The routed netlist is written from `6_final.odb` with every cell but fill,
taps and decaps. The flow's own `6_final.v` leaves out the antenna diodes,
whose pins the extraction keeps, so a net with a diode would be read only in
part. The readers in `bench/flowreport.py` fail on a missing, empty or garbled
report, so a stopped tool never gives a zero.

### Power

The power comes from the logic's own switching in two locked cases at
N = 16, with the DCO at 640 MHz. The bench runs `tests/loop/test_power.py` on
the routed netlist in Icarus with the kit's functional cell models
(`primitives.v` and `sky130_fd_sc_hd.v` with `FUNCTIONAL`), around the model at
the tt fit, as the closed-loop tests run the RTL. Gates switch at once and
flops 50 ps after their clock (`UNIT_DELAY`), so every capture sees the value
from before its edge.

| Case | Mode | Window |
|---|---|---|
| `activity_adaptive` | adaptive, from reset release | 200 cycles (5 µs), 2 µs after the lock flag |
| `activity_fallback` | fallback, guardband 0 | the same |

Each case locks within 4 µs and then must hold the lock flag and `quad_en`
high and lol low through its window, with the mean frequency within 0.25 % of
640 MHz, so the run is also a functional check of the routed netlist. The
top `logic_activity` (`bench/flow/activity.v`) starts the VCD dump at the
window's first edge, and OpenSTA reads it with `read_vcd`, counting activity
from the first time stamp. Every cell output must take its activity from the
VCD, and the bench fails if one does not. The two runs and their power
reports take about 15 s.

### Results

From `signoff sim signoff/troughtrack.toml logic_flow --corner tt` on commit
bc9207b (970 s of one thread, 904 s of it the flow). Detailed routing took
679 s of it, against 442 s with the stock clock tree (`make flow` on commit
0d0ffd0).

| Figure | Value |
|---|---|
| Setup slack (slow) | 0.719 ns |
| Hold slack (fast) | 0.135 ns |
| DRC markers | 0 |
| LVS mismatches | 0 |
| Antenna violations | 0 |
| Core area | 60,470 µm² |
| Cells (without fill, taps and decaps) | 2718 |
| Power at tt, adaptive window | 1.036 mW |
| Power at tt, fallback window | 0.939 mW |
| Power at tt, default activity | 4.43 mW |

Both locked cases pass on the routed netlist, with the same lock time
(2.94 µs) and window error as on the RTL (the same cases run by hand on
`rtl/`). In the adaptive window the flops draw 0.62 mW, 0.60 mW of it
internal power with little switching at their outputs, the clock tree
0.25 mW and the combinational logic 0.16 mW. OpenSTA's default activity
overstates the total fourfold.

The worst setup path is the second half cycle, from the falling-edge capture
`phi_cap` through the two subtractions to `error_o`. The code outputs keep
1.37 ns at the slow corner. Before the flow, `logic_tests` still runs
`bench/logic_sta.sh` (Yosys and OpenSTA at ss_100C_1v60, unplaced, 5 fF a
net), which prints its own slacks as figures, not rows.

## Open design items

- A lasting 90 mV drop in fallback waits out the clamp's 12 µs freeze before
  the watchdog searches again, so that a 10 µs droop ends without overshoot.
  The stretch row `droop_recovery` (2 µs) therefore read 3.4 to 15.5 µs
  (blocks bench in the CI run of 82b4ed2). Meeting both needs a fine range that holds I_ref plus a
  9.8 % drop, which is a question for the DCO's range, not the logic.
- At ss_hot the DCO's top code on a supply 90 mV low runs 615.7 MHz, so the
  model case `droop_then_guard_release` cannot end at 640 MHz. It stays in as
  a listed miss (`tests/loop/misses.txt`), and the logic holds its outputs and
  bounds its retries there.
- The routed logic holds 2718 cells against the 2500 planned. Synthesis
  leaves 2475 once placement has removed its buffers, and the placement
  buffers (112) and output port buffers (33) that the half-cycle path needs
  at the slow corner take it over. Four flow settings were tried
  (doc/attempts/logic_cells.md). A count under 2500 needs about 220 fewer
  cells out of synthesis, or a faster half-cycle path, from the RTL.
- The logic draws 1.04 mW at tt locked in adaptive mode against about 0.4 mW
  planned. The flops take 0.62 mW of it, nearly all internal power drawn on
  each clock edge, so the budget needs fewer flops clocked every cycle, not a
  leaner tree.
