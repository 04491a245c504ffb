# troughtrack datasheet

troughtrack is an adaptive clock for the fabric of a switch ASIC on SKY130. A
ring DCO (320 to 640 MHz) runs from the fabric's own supply, so its period
stretches with the fabric's logic when the supply droops. An embedded TDC
measures the DCO against a 40 MHz reference, and logic at the reference rate
steers the DCO's band and fine code in one of two gears, 100 kHz in adaptive
mode and 1 MHz in fallback mode. A Johnson divider by 4 gives the fabric two
clocks, `CLK_I` at 0° and `CLK_Q` at 90°, at 80 to 160 MHz. The IP is
specified for 1.8 V ±5 % and −40 to 125 °C.

The IP is delivered as two tops that you place side by side: `troughtrack`
(`spice/troughtrack.spice`), which holds the DCO, TDC, predivider, code
register, divider, reference buffer and power-on reset, and
`troughtrack_logic` (`rtl/troughtrack_logic.sv`), synthesisable
SystemVerilog. The block diagram is in the README.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| `REF_IN` | input | reference | 40 MHz reference clock, into a Schmitt buffer whose output is `ref_clk` |
| `CLK_I` | output | output clock | 0° clock at a quarter of the DCO frequency, for a load of up to 0.5 pF. Low while `quad_en` is low |
| `CLK_Q` | output | output clock | 90° clock, one DCO period after `CLK_I`, same load. Low while `quad_en` is low |
| `reg_we` | input | `ref_clk` | register write strobe, taken at the rising edge |
| `reg_addr[2:0]` | input | `ref_clk` | register address for writes and reads |
| `reg_wdata[15:0]` | input | `ref_clk` | write data |
| `reg_rdata[15:0]` | output | `ref_clk` | the register at `reg_addr`, decoded combinationally from the address |
| `lock` | output | `ref_clk` | the loop is locked (STATUS bit 0) |
| `lol` | output | `ref_clk` | lock was lost, held until the next lock (STATUS bit 1) |
| `VDD` | supply | | the fabric's supply, shared by every block of the IP |
| `VSS` | ground | | |

The following nets join the two tops. You wire them as the block diagram
shows and keep the logic within about 100 µm of the analog top, which is the
wire length that the benches load these nets with.

| net | from | to | domain | description |
|---|---|---|---|---|
| `ref_clk` | `troughtrack` | `troughtrack_logic` | reference | the buffered reference, clock of the logic and of the register bus. The TDC samples on its rising edge |
| `por_n` | `troughtrack` | `troughtrack_logic.rst_n` | asynchronous | power-on reset, active low. The logic releases it on the second rising edge of `ref_clk` |
| `tdc_q[19:0]` | `troughtrack` | `troughtrack_logic` | `ref_clk`, falling edge | the TDC word: the eight ring phases in bits 7:0, the predivider's counter A in bits 13:8 and its copy B in bits 19:14 |
| `band_d[4:0]`, `fine_d[9:0]` | `troughtrack_logic` | `troughtrack` | `ref_clk` | the DCO's next band and fine code, which the code register beside the DCO takes at the next rising edge |
| `quad_en` | `troughtrack_logic` | `troughtrack` | `ref_clk` | starts and stops the outputs. The divider passes it through two flops on the DCO clock and always ends a pulse it has begun |

Because the register bus is sampled on `ref_clk`, you must drive it from
flops clocked by the same reference or synchronise it to `ref_clk`.

## Registers

Writes take effect at the rising edge of `ref_clk` when `reg_we` is
asserted. Writes to STATUS and CODE are ignored, and bits not listed read 0.
N is the DCO frequency over the reference frequency, so the DCO runs at
N × 40 MHz and the outputs at N × 10 MHz.

| addr | name | bits | field | reset |
|---|---|---|---|---|
| 0 | CTRL | 1:0 | mode: 0 manual, 1 adaptive, 2 fallback, 3 manual | 0x0001 |
| | | 7:2 | lock threshold trim t, signed. A 16-cycle window is good within (41 + t)/16384 of 128·N_eff eighths (0.25 % at t = 0) | |
| | | 13:8 | loss-of-lock trim t, signed. A window is bad outside (41 + t)/4096 of 128·N_eff eighths (1 % at t = 0) | |
| 1 | TARGET | 10:0 | N in 5.6 format, 8.0 to 16.0. The written word is read as 10.6 and clamped to that range, and STATUS bit 6 tells a clamped write | 0x0400 (16.0) |
| 2 | GUARD | 3:0 | guardband gb in 1/128 of N, used in fallback mode: N_eff = N·(128 − gb)/128 | 0 |
| 3 | MANUAL | 14:10 | band in manual mode | 0x4200 |
| | | 9:0 | fine code in manual mode | |
| 4 | GAIN_FAST | 3:0, 6:4 | 1 MHz gear: Ki mantissa m and shift s, Ki = m·2^s/32 fine LSB per eighth. Reads back the Ki in use | 0x004B (Ki 5.5) |
| | | 11:8, 14:12 | Kp mantissa and shift, the same way, taken in whole LSB per eighth up to 7 | |
| 5 | GAIN_SLOW | as GAIN_FAST | 100 kHz gear | 0x001C (Ki 0.75) |
| 6 | STATUS | 0 | lock | read only |
| | | 1 | loss of lock | |
| | | 2 | saturation: the integrator or the fine code met an end of its range at the last update | |
| | | 3 | clamp: the upward clamp has acted and I_ref is frozen | |
| | | 4 | `cal_fail`: the last gain calibration failed and the reset Ki is in use | |
| | | 5 | `gain_valid`: a calibration passed or a GAIN register was written | |
| | | 6 | the last TARGET write was clamped | |
| | | 7 | `quad_en` | |
| | | 11:8 | retries of the watchdog | |
| | | 15:12 | sequencer state: 0 settle, 1 hold, 2 search, 3 and 4 calibration, 5 acquire, 6 locked, 7 manual | |
| 7 | CODE | 14:10, 9:0 | band and fine code as the code register holds them | read only |

A write to GAIN_FAST or GAIN_SLOW sets the Ki of that gear and sets
`gain_valid`. Note that every later calibration replaces Ki with the reset
value scaled by the measured DCO gain, or with the reset value itself when it
fails.

## Operation

### Start-up

When `VDD` ramps up, the power-on reset holds the DCO, the predivider, the
divider and the logic in reset until the supply passes its release threshold
(row `por_release`). With no register written, the IP then comes up in
adaptive mode at N = 16.0, so the outputs run at 160 MHz. The logic waits
until two 16-cycle counts of the DCO taken 8 cycles apart agree within
0.244 % (at most 256 cycles), searches the 32 bands with the fine code at mid
range, and calibrates the DCO's gain over ±128 fine codes. It then acquires
in the 1 MHz gear and declares lock after two good 16-cycle windows. At lock
it raises `quad_en`, so `CLK_I` and `CLK_Q` start at the locked frequency and
the fabric never sees a search or calibration. The loop then shifts without a
step to the gear of the selected mode, keeping its integrator. Row
`lock_time` gives the time from reset release to lock in adaptive mode.

### Setting the frequency

You write N to TARGET in steps of 1/64 (156.25 kHz at the outputs). A write
to CTRL, TARGET or GUARD that leaves N_eff within its step of 0.5 or moves it
into a neighbouring step is slewed in the 1 MHz gear with the outputs
running, which covers every move under 0.5. A larger move lowers `quad_en`
and runs the search and calibration again.

### Adaptive mode

In adaptive mode (CTRL mode 1) the locked loop runs in the 100 kHz gear
(GAIN_SLOW). The DCO is built from drive units like the fabric's own gates
and runs from the same supply, so a supply droop lengthens the clock period
in step with the logic's delay (row `supply_tracking`). The loop is too slow
to correct a droop, so the droop passes straight through to the clock and the
fabric keeps its timing margin. Over times much longer than the loop's time
constant the average frequency is N × 40 MHz.

### Fallback mode

In fallback mode (CTRL mode 2) the locked loop stays in the 1 MHz gear and
holds the DCO at N_eff, a guardband of gb/128 below the target (up to 15/128,
or 11.7 %). The clock then behaves as a fixed-frequency clock. Against a
droop the loop raises the fine code only as far as the upward clamp allows
(below), whose headroom is 15/16 of the guardband, so the clock stays below
the target while the droop lasts and when it ends.

### Upward clamp

While the loop is locked, its integrator may exceed I_ref, its own average
over 32 windows (12.8 µs), by at most H. H is 15/16 of the guardband in
fallback mode and 0.15 % in adaptive mode, and never less than 0.1 %. When
the clamp acts, I_ref is frozen for 12.0 to 12.4 µs and STATUS bit 3 is set.
The clamp also holds through a loss of lock during a droop. Row
`release_overshoot` bounds the frequency over target when a droop ends.

## Special cases

### Supply droop

In adaptive mode a droop slows the clock with the logic and the clock
returns when the supply does, with the overshoot of `release_overshoot`. In
fallback mode the loop raises the fine code against a droop up to the clamp.
A lasting drop holds the integrator at the clamp, and the watchdog does not
count the end zone while I_ref is frozen, because a search then would fit
the band to the low supply and overshoot when the supply recovers. Once the
freeze ends, the loop follows the lower supply, or searches again if the
fine code stays at an end. For this reason the stretch row `droop_recovery`
(back within 0.5 % in 2 µs) is not met. Note that after a lasting 90 mV drop
at ss_hot, 640 MHz lies beyond the DCO's top code, so at N = 16.0 the logic
holds its outputs and bounds its retries.

### Loss of lock

A window is bad when its phase lies outside the loss-of-lock threshold.
After 8 bad windows in a row `lock` falls and `lol` rises, and `lol` stays
high until the loop locks again. The outputs keep running and the loop keeps
correcting in its gear. A watchdog runs the search and calibration again,
with `quad_en` low, when the fine code stays within 1/16 of either end of its
range for 16 cycles, or when no lock comes within 128 cycles of acquisition.
STATUS counts the retries, and after the 15th the watchdog no longer acts
until the next reset.

### Outputs held by a search

`quad_en` falls, and `CLK_I` and `CLK_Q` stop low, whenever the band search
and calibration run again: after a TARGET, CTRL or GUARD write that moves
N_eff by 0.5 or more, and when the watchdog acts. In the logic tests of the
CI runs of commits 3f04bd8 and f688315 (`logic_tests`, the RTL around the model at each
corner's fit) the outputs were held for 1.83, 2.25 and 2.65 µs (tt, ss_hot,
ff_cold) after a TARGET write from 16 to 12, and for 2.23, 2.25 and 2.25 µs
when the watchdog searched after a 0.2 V supply rise. The divider always
finishes a pulse it has begun, so the last pulse before a stop and the first
after it are whole.

### Loss of the reference

The logic, the code register and the TDC all run on `ref_clk`, so when the
reference stops they stop with it. The code register keeps the last code, and
the DCO and the outputs run on at that code, with the frequency moving with
the supply and temperature as an open-loop ring does. `lock` and `quad_en`
keep their last values, because the IP has no detector for a missing
reference. Nothing in the benches runs this case. It follows from the clocking
of the blocks, so if your system must know, you must watch the reference
yourself and reset the logic when it returns, by taking its `rst_n` low
through an AND with `por_n`.

### Calibration failure

The calibration measures the phase change for 256 fine codes over 8 cycles
and accepts it within half to twice its nominal 41 eighths. Otherwise it is
tried once more, and then `cal_fail` is set and the loop runs on the reset Ki
values, so its bandwidth moves with the DCO's gain. You can write
GAIN_FAST and GAIN_SLOW to set the gains yourself.

### Manual mode

In manual mode (CTRL mode 0 or 3) the loop is open and the DCO runs at the
band and fine code in MANUAL, with the outputs running at once. When you
leave manual mode the logic keeps the manual band, skips the search and
calibrates around the manual fine code with the outputs held. A manual fine
code within 128 codes of either end cannot be calibrated around, so
`cal_fail` is set at once and the reset Ki values are used. If `gain_valid`
is set, the loop instead acquires from the manual code at once with the
outputs running. Row `bw_manual_exit` gives the fallback bandwidth after such
an exit.

## Power and area

At tt with the DCO at 640 MHz and both outputs into 0.5 pF, the analog top
draws 5.40 mW (row `power`, ten transistor cycles of the loop bench). The
routed logic adds 1.04 mW in adaptive mode and 0.94 mW in fallback mode at
N = 16, from OpenSTA's power report at tt_025C_1v80 on the routed netlist and
its extraction with the switching of 5 µs of gate-level simulation in lock
(`logic_flow` bench), so the IP draws about 6.4 mW in all. In the same
bench's run on commit bc9207b, flip-flops took 0.62 mW of the logic's share
and its clock tree 0.25 mW. The logic's core is
60,470 µm² at 40 % utilisation with 2718 cells, and the drawn divider's
bounding box is 2104 µm². These figures come from the CI run of commit
f688315.

## Results

The table is generated by `doc/datasheet.py` from the `spec/table.md` and
`spec/values.csv` of a sign-off run (`make datasheet LABEL=...` after
`make test`). Each row's worst value is given with the corner, temperature or
mismatch statistic where it occurs, and the range over every corner and
sample. The source column says what was simulated:

- "schematic": transistor netlists of the blocks with junction areas and
  estimated wire loads. The drawn divider (`quad`) is simulated as Magic's
  extraction of its layout (capacitance only) in every bench that holds it.
- "extracted": the bench holds only the drawn divider, as extracted.
- "model": the edge-by-edge model of the loop with the RTL, fitted to
  transistor runs at the same corner.
- "drawn layout": measured on the drawing itself.

The loop bench runs the specification's closed loop as a pair of runs: run 1
settles from 2 % below target on behavioural blocks fitted at the corner, and
run 2 simulates ten reference cycles of every block on transistors with the
RTL, started 0.5 % below target from a preset code. Row `freq_error`
therefore comes from run 1, although its text names transistors. The whole
transistor loop at three corners is recorded in `doc/loop-all.md`.

<!-- results: generated by doc/datasheet.py from a sign-off run; do not edit by hand -->
Every figure below comes from one run: the CI run of `.ci/run` on a clean clone of commit f688315, 2026-12-22.

| row | figure and conditions | limit | worst | where | range | source | status |
|---|---|---|---|---|---|---|---|
| `dco_fmin` | DCO frequency at the lowest band and fine code, at tt, ss_hot and ff_cold | at most 320 MHz | 269.08 MHz | ff_cold | 120.3 to 269.1 MHz | schematic | met |
| `dco_fmax` | DCO frequency at the highest band and fine code, at tt, ss_hot and ff_cold | at least 640 MHz | 673.15 MHz | ss_hot | 673.2 to 1458 MHz | schematic | met |
| `dco_overlap` | Least overlap between adjacent coarse bands, in % of frequency, at tt, ss_hot and ff_cold | at least 3 % | 7.6183 % | ff_cold | 7.618 to 9.168 % | schematic | met |
| `dco_fine_step` | Largest fine-code step over every band, in % of the period, at tt, ss_hot and ff_cold | at most 0.1 % | 0.073448 % | ss_hot | 0.06395 to 0.07345 % | schematic | met |
| `dco_start` | Band and start-state cases in which the ring fails to oscillate within 20 ns, at tt, ss_hot and ff_cold | at most 0 | 0 | tt | 0 | schematic | met |
| `supply_tracking` | DCO fractional period change for a 90 mV supply step at the 640 MHz code, over that of a 20-stage FO4 sky130_fd_sc_hd inverter chain, at tt, ss_hot and ff_cold | at least 0.8, at most 1.25 | 0.94676 | ss_hot | 0.9468 to 1.077 | schematic | met |
| `duty_i` | CLK_I duty cycle at 160 MHz into 0.5 pF, mean +-3 sigma of 30 mismatch samples, at tt, ss_hot, ff_cold, sf_cold and fs_cold | at least 48.5, at most 51.5 % | 51.07 % | ss_hot, 3sigma of 30 samples | 49.02 to 51.07 % | extracted | met |
| `duty_q` | CLK_Q duty cycle at 160 MHz into 0.5 pF, mean +-3 sigma of 30 mismatch samples, at tt, ss_hot, ff_cold, sf_cold and fs_cold | at least 48.5, at most 51.5 % | 51.187 % | ss_hot, 3sigma of 30 samples | 49.04 to 51.19 % | extracted | met |
| `iq_spacing` | CLK_I to CLK_Q rising-edge spacing at 160 MHz, mean +-3 sigma of 30 mismatch samples, at tt, ss_hot, ff_cold, sf_cold and fs_cold | at least 88, at most 92 deg | 91.563 deg | ss_hot, 3sigma of 30 samples | 88.68 to 91.56 deg | extracted | met |
| `out_edge` | Slowest 10-90 % edge of CLK_I and CLK_Q into 0.5 pF at 160 MHz, at tt, ss_hot, ff_cold, sf_cold and fs_cold | at most 300 ps | 210.02 ps | ss_hot | 140.1 to 210 ps | extracted | met |
| `tdc_count` | Reference-edge positions, swept over two DCO cycles at 320, 480 and 640 MHz, whose decoded phase is off by more than one TDC step, at tt, ss_hot and ff_cold | at most 0 | 0 | tt | 0 | schematic | met |
| `ref_edge` | Reference buffer output 10-90 % edge into the sampler and logic clock load, from a 2 ns input edge, at tt, ss_hot and ff_cold | at most 150 ps | 129.28 ps | ss_hot | 88.61 to 129.3 ps | schematic | met |
| `por_release` | Supply at which the power-on reset releases on a 10 us ramp, at tt, ss_hot and ff_cold | at least 1.2, at most 1.55 V | 1.3514 V | ss_hot | 1.351 to 1.369 V | schematic | met |
| `por_droop` | Resets asserted by a 90 mV, 1 us droop from the corner's supply, at tt, ss_hot and ff_cold | at most 0 | 0 | tt | 0 | schematic | met |
| `lock_time` | Adaptive-mode lock to within 0.25 %, held to the end of the run, from reset release (model), at tt, ss_hot and ff_cold | at most 4 us | 2.9254 us | tt | 2.525 to 2.925 us | model fitted to schematic runs | met |
| `period_jitter` | Output period jitter at 160 MHz, adaptive mode, with fine-code dither; random part from .noise and the impulse sensitivity function (model), at tt | at most 6 ps | 0.53405 ps | tt | 0.5341 ps | model fitted to schematic runs | met |
| `bw_adaptive` | Closed-loop -3 dB bandwidth in adaptive mode (model), at tt, ss_hot and ff_cold | at least 70, at most 130 kHz | 90.328 kHz | ss_hot | 90.33 to 97.12 kHz | model fitted to schematic runs | met |
| `bw_fallback` | Closed-loop -3 dB bandwidth in fallback mode (model), at tt, ss_hot and ff_cold | at least 700, at most 1300 kHz | 1225.8 kHz | ff_cold | 939.2 to 1226 kHz | model fitted to schematic runs | met |
| `droop_recovery` | Fallback mode: average frequency back within 0.5 % after a 90 mV supply step (model), at tt, ss_hot and ff_cold | at most 2 us | 15.463 us | tt | 3.337 to 15.46 us | model fitted to schematic runs | missed (stretch goal) |
| `freq_error` | Average frequency error over the last 16 of 48 reference cycles, 160 MHz output, 1 MHz gear, started 2 % below target (transistors), at tt, ss_hot and ff_cold | at least -0.25, at most 0.25 % | -0.0214 % | ss_hot | -0.0214 to -0.002 % | behavioural blocks fitted at the corner, and RTL (loop run 1) | met |
| `model_agreement` | Difference between model and transistors in the settling time of the closed-loop run, in % of the transistors' settling time, at tt, ss_hot and ff_cold | at most 20 % | 8.78 % | ff_cold | 0.05 to 8.78 % | model against loop run 1 | met |
| `power` | Supply power of the analog blocks with the DCO at 640 MHz and both outputs into 0.5 pF (transistors), at tt | at most 7 mW | 5.3958 mW | tt | 5.396 mW | schematic and RTL (loop run 2) | met |
| `logic_tests` | Failed cocotb and bench tests of the SystemVerilog logic against the model | at most 0 | 0 | one run | 0 | RTL against the model | met |
| `flow_setup` | Worst setup slack of the routed logic over the flow's slow and fast corners at 40 MHz | at least 0 ns | 0.719 ns | one run | 0.719 ns | routed logic | met |
| `flow_hold` | Worst hold slack of the routed logic over the flow's slow and fast corners | at least 0 ns | 0.135 ns | one run | 0.135 ns | routed logic | met |
| `flow_drc` | DRC violations of the routed logic in the kit's deck | at most 0 | 0 | one run | 0 | routed logic | met |
| `flow_lvs` | LVS mismatches of the routed logic, Magic extraction against the netlist in Netgen | at most 0 | 0 | one run | 0 | routed logic | met |
| `flow_antenna` | Antenna violations of the routed logic | at most 0 | 0 | one run | 0 | routed logic | met |
| `quad_area` | Drawn quadrature divider with output buffers, bounding box | none | 2104.3 um2 | the bounding box of quad | 2104 um2 | drawn layout | reported, no limit (stretch goal) |
| `logic_area` | Core area of the routed logic | none | 60470 um2 | one run | 6.047e+04 um2 | routed logic | reported, no limit (stretch goal) |
| `release_overshoot` | Highest one-reference-cycle frequency over the target, in %, after a 90 mV droop of 1 us or 10 us ends, adaptive and fallback modes; 0 where it never exceeds the target (model), at tt, ss_hot and ff_cold | at most 0.25 % | 0.17774 % | ss_hot | 0.1431 to 0.1777 % | model fitted to schematic runs | met |
| `fallback_floor` | Fine codes of the lowest band that run below 282.5 MHz, the DCO frequency of fallback at N = 8 with gb = 15/128; the target must lie outside the watchdog's end zone of 1/16 of the range (64 codes). A count of codes, at most 1024, at tt, ss_hot and ff_cold | at least 64 codes | 93 codes | ff_cold | 93 to 1024 codes | schematic | met |
| `bw_manual_exit` | Closed-loop -3 dB bandwidth in fallback mode with gb = 0 after leaving manual mode at the 640 MHz code, which calibrates the gain around that code and skips the search: the RTL around the model of that one band, whose fine code at 0, every single bit, every carry code 2^k - 1 and 1023 is measured on the transistor DCO at the corner (fine_loop), at tt, ss_hot and ff_cold | at least 700, at most 1300 kHz | 961.36 kHz | ff_cold | 961.4 to 1036 kHz | RTL and model of one band, fitted to a schematic DCO run | met |
| `por_release_temp` | Supply at which the power-on reset releases on a 10 us ramp, at -40 and 125 C, every one of 30 fixed-seed mismatch samples, at tt, ss_hot and ff_cold | at least 1.2, at most 1.55 V | 1.3323 V | ss_hot temp=125 sample 10 | 1.332 to 1.407 V | schematic | met |
| `por_release_rc` | Supply at which the power-on reset releases on a 10 us ramp, slow and hot with low-corner resistors and capacitors, fast and cold or hot with high-corner ones, every one of 30 fixed-seed mismatch samples, at ss_hot_rc_low, ff_cold_rc_high and ff_hot_rc_high | at least 1.2, at most 1.55 V | 1.5321 V | ss_hot_rc_low sample 16 | 1.229 to 1.532 V | schematic | met |
| `por_hold` | Highest por_n while the first supply ramp is between 0.2 V and 1.0 V, in % of VDD, at -40 and 125 C, every one of 30 fixed-seed mismatch samples, at tt, ss_hot and ff_cold | at most 10 % | 1.7914 % | ss_hot temp=125 sample 1 | 1.319 to 1.791 % | schematic | met |
| `quad_early_pulses` | Output pulses of CLK_I and CLK_Q with en low, from power-up and after a brown-out, the divider cleared by the power-on reset, at tt, ss_hot, ff_cold and ff_hot_low | at most 0 | 0 | tt | 0 | schematic | met |
| `quad_short_pulse` | Shortest high or low time of CLK_I and CLK_Q while en toggles at random instants, in output periods, at tt, ss_hot and ff_cold | at least 0.45 | 0.49613 | ss_hot | 0.4961 to 0.4992 | schematic | met |
| `loop_count` | Reference cycles of the closed loop on transistors whose decoded TDC count differs from the DCO's own edges by a TDC step or more, at tt, ss_hot and ff_cold | at most 0 cycles | 0 cycles | tt | 0 cycles | schematic | met |
| `loop_correction` | Reference cycles 4 to 10 after the loop closes (D = 3) whose DCO frequency has not moved toward the target from its preset offset (transistors), at tt, ss_hot and ff_cold | at most 0 cycles | 0 cycles | tt | 0 cycles | schematic | met |
| `codereg_skew` | Latest minus earliest arrival of the ten fine bits at the DCO's code inputs, at the carry 511 <-> 512 both ways, at tt, ss_hot and ff_cold | at most 20 ps | 12.44 ps | ss_hot | 1.27 to 12.44 ps | schematic | met |
| `codereg_skew_temp` | Arrival skew of the ten fine bits at the carry 511 <-> 512, both ways, at the other end of the temperature range, at ss_hot and ff_cold | at most 20 ps | 12.44 ps | ss_hot temp=125 | 1.27 to 12.44 ps | schematic | met |
| `fine_monotonic` | Fine-code steps of the wrong sign, over every bit alone and every carry 2^k - 1 -> 2^k at bands 0, 8, 15, 23 and 31, at tt, ss_hot and ff_cold | at most 0 | 0 | tt | 0 | schematic | met |
| `fine_dnl` | Worst differential nonlinearity of the fine code over the same steps, in LSB of its band (every step within 0 to 2 LSB), at tt, ss_hot and ff_cold | at most 1 LSB | 2.2507 LSB | ss_hot | 1.482 to 2.251 LSB | schematic | missed |
<!-- end of results -->

## Plots

The plots are drawn by `doc/plots/plots.py` (`make plots LABEL=...`) from
the CI run of commit f688315 (`.ci/run`, `make test`, 2026-12-22), which is
named on each plot.

![DCO tuning: every band at fine 0 and 1023, three corners](plots/dco_tuning.png)

The tuning plot shows every band's frequency at fine codes 0 and 1023, from
the blocks bench on the DCO's schematic.

![Closed loop after the switch to the 1 MHz gear, run 1, three corners](plots/lock_transient.png)

The lock transient is the loop bench's run 1, from 2 % below target after
the switch from manual mode to fallback mode with gb = 0.

![Ten transistor cycles against the model, run 2, three corners](plots/loop_pair.png)

The loop's step response on transistors (run 2, from 0.5 % below target) is
drawn against the model started from the same code, gains and TDC phase. The
lower panel gives their difference in % of the start offset, whose largest
and rms values the bench prints.

![Phase noise at 160 MHz by source, adaptive mode, tt](plots/phase_noise.png)

The phase noise is an estimate: ngspice has no periodic noise analysis and
its devices are silent in transient. The blocks bench takes the ring's and
the divider's device noise from `.noise` at their bias points and their
impulse sensitivity from charge kicks in a transient, at tt, and the model
adds the fine code's delta-sigma dither and the TDC's quantisation on its own
edges. Each curve has the shape of its mechanism through the loop's transfer
in adaptive mode, T(z) = g·z⁻³/(1 − z⁻¹ + g·z⁻³) with g set by the run's
adaptive bandwidth, and the level that gives the period jitter of that part.
The ring's white noise and the dither are high-passed by the loop, and the
TDC's quantisation is low-passed. The ring's flicker noise is a bound and is
not in the model. The reference's own phase noise is not included either.
Within the loop's bandwidth it reaches the outputs 12 dB higher (4 times the
reference frequency). The sum of the curves need not equal the row
`period_jitter`, because the row takes the model's own edges, whose parts are
not independent.

![The drawn quad: the whole row above, CLK_I's chain and flop 1 below](plots/quad_layout.png)

The divider with its output buffers is the drawn block (`layout/quad.py`),
one row of devices with a wiring channel between the nfets and pfets.
