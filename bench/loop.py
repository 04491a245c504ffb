"""loop: troughtrack's closed loop at the corner signoff gives

The whole transistor loop takes over 30 minutes of one thread at a corner,
so CI runs the specification's pair in its place, closed around the same RTL
in d_cosim, after the DCO alone is measured at this corner (band, the codes
2 % and 0.5 % below 640 MHz, fine LSB):

  run 1  settling run: every block behavioural (spice/behav/), the
         oscillator fitted to that measurement; 48 reference cycles from 2 %
         below target. A transistor TDC, code register or reference buffer
         in this run costs 10 minutes or more a corner; run 2 shows them on
         transistors.
  run 2  ten reference cycles on transistors alone (every cell, the top with
         codereg), started in lock 0.5 % below target from preset codes and
         voltages, both outputs into 0.5 pF. The code register starts at the
         preset code, so the switch comes at the second reference edge.
  run 3  the whole transistor loop, 48 cycles from 2 % below target; only
         with TROUGHTRACK_LOOP=whole (make loop-all), in place of runs 1 and 2

Run 3 also reads the start code's frequency again at half the measurement's
time step, the convergence pair (convergence_*). TROUGHTRACK_LOOP=convergence
makes the DCO measurement and that pair alone, and prints only their figures.

| figure                      | run   | what                                             |
|-----------------------------|-------|--------------------------------------------------|
| freq_error_pct              | 1 (3) | average frequency error, last 16 of 48 cycles, % |
| settling_mismatch_pct       | 1 (3) | model against the run, settling time, %          |
| power_mw                    | 2 (3) | analog supply power (2: its ten cycles; 3: the   |
|                             |       | last 16), mW                                     |
| count_errors                | 2 (3) | cycles whose decoded TDC count misses the DCO's  |
|                             |       | own edges                                        |
| wrong_sign_cycles           | 2 (3) | cycles 4 to 10 after the switch whose frequency  |
|                             |       | has not moved toward the target                  |
| pair_model_mismatch_pct     | 2     | model against the ten cycles: the largest        |
|                             |       | frequency difference of cycles 1 to 10 over the  |
|                             |       | start offset, %                                  |
| pair_model_mismatch_rms_pct | 2     | the same difference, rms over the ten cycles, %  |
| *_run                       |       | the run each of the figures above comes from     |

The mismatch of cycle n is abs(f_run(n) - f_model(n)) / abs(f_start -
f_target), where f_start is the frequency run 2 measured over its preset
window. The model starts from the same band and preset code, with the same
gains and switch edge, its band moved so that the preset code runs at
f_start, and its DCO placed at the phase that the transistor TDC read at
the edge before the switch. TDC rounding moves a correction by a whole
eighth, so without that phase the two could differ by a cycle's correction
where the model is exact. The pair_model_* figures are made in run 2 only.

For review: settle_* come from run 1 (3), pair_* from run 2, model_* from
the model started at the settling run's code with its gains,
pair_c<n>_error_pct and pair_model_c<n>_error_pct are the error of cycle n
after the switch in run 2 and in the model, pair_tdc_phase_eighths is that
phase as a fraction of an eighth and pair_tdc_phase_spread_eighths how far
it is uncertain, power_dco_mhz is the DCO frequency over the power window,
cpu_time_s the CPU time of this bench and its simulations.
"""
import json
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "loop"))

import spicerun                      # noqa: E402
import closedloop as cl              # noqa: E402

SETTLING, PAIR, WHOLE = 1, 2, 3
BEHAVIOURAL = ("dco", "prediv", "tdc", "quad", "refbuf", "por", "codereg")


def main():
    start = time.time()
    corner = spicerun.corner()
    folder, vdd = corner["dir"], corner["vdd"]
    mode = os.environ.get("TROUGHTRACK_LOOP", "pair")
    if mode not in ("pair", "whole", "convergence"):
        spicerun.fail(f"TROUGHTRACK_LOOP={mode}: pair, whole or convergence")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header, netlist = spicerun.env("HEADER"), spicerun.env("NETLIST")
    top = spicerun.ROOT / "spice" / "troughtrack.spice"

    def run(name, deck):
        cl.say(f"{corner['name']}: {name} ({time.time() - start:.0f} s in)")
        return spicerun.run(name, deck, minutes=85)

    # DCO alone, its taps loaded as the top loads them
    cells = f".include {header}\n.include {netlist}"
    loads, tap_farads = cl.tap_loads(run, cells, vdd)
    dco = cl.dco_measure(run, cells, vdd, loads)
    if mode == "convergence":
        figures = convergence(run, cells, vdd, dco, loads) + [
            ("lsb_khz", dco["lsb_hz"] / 1e3, "{:.2f}"),
            ("run_time_s", time.time() - start, "{:.0f}"),
            ("cpu_time_s", cpu_seconds(), "{:.0f}")]
        for name, value, fmt in figures:
            spicerun.figure(name, value, fmt)
        return
    gain = cl.gains(dco["lsb_hz"])
    cl.compile_logic(folder)
    fine_start = dco["fine"][cl.START_OFFSET]

    transistors = [f".include {header}", f".include {netlist}", f".include {top}"]
    if mode == "pair":
        # Run 2: ten cycles on transistors
        fine_pair = dco["fine"][cl.PAIR_OFFSET]
        cl.write_sequence(folder, dco["band"], fine_pair, gain["word"], cl.PAIR_CYCLES,
                          switch=cl.PAIR_SWITCH_EDGE)
        cl.closed_loop(run, "pair", "\n".join(transistors), corner["name"], vdd,
                       cl.PAIR_CYCLES, ics=cl.por_start() + cl.code_preset(dco["band"], fine_pair, vdd),
                       switch=cl.PAIR_SWITCH_EDGE, ref_delay=cl.PAIR_REF_DELAY)
        pair = cl.pair_figures(folder, vdd)
        cl.keep(folder, "pair")

        # Run 1: behavioural blocks, the oscillator fitted to this corner
        fit = cl.dco_fit(dco)
        params = (f".param behav_f0_ghz={fit['f0_hz'] / 1e9:.9g} "
                  f"behav_dband_ghz={fit['dband_hz'] / 1e9:.9g} "
                  f"behav_lsb_ghz={fit['lsb_hz'] / 1e9:.9g}")
        behav = [spicerun.ROOT / "spice" / "behav" / f"{b}.spice" for b in BEHAVIOURAL]
        cl.write_sequence(folder, dco["band"], fine_start, gain["word"], cl.LOOP_CYCLES)
        cl.closed_loop(run, "settling", "\n".join(
            [f".include {p}" for p in behav] + [f".include {top}"]),
            corner["name"], vdd, cl.LOOP_CYCLES, params=params)
        settling = cl.settling_figures(folder, vdd, power=False)
        cl.keep(folder, "settling")
        kind = SETTLING
    else:
        # Run 3: the whole transistor loop, and the convergence pair
        convergence_figures = convergence(run, cells, vdd, dco, loads)
        cl.write_sequence(folder, dco["band"], fine_start, gain["word"], cl.LOOP_CYCLES)
        cl.closed_loop(run, "whole", "\n".join(transistors), corner["name"], vdd,
                       cl.LOOP_CYCLES, ics=cl.por_start())
        settling = cl.settling_figures(folder, vdd)
        pair = settling
        cl.keep(folder, "whole")
        kind = WHOLE

    # Model from the same code with the same gains
    made_by = f"bench/loop.py at {corner['name']}: the loop bench's own DCO measurement"
    cl.write_fit(folder / "fit.json", corner["name"], vdd, corner["temp"], dco, made_by)
    model = cl.model_settling(folder / "fit.json", dco["band"], fine_start, gain["word"],
                              folder / "model")
    mismatch = cl.mismatch_pct(model["settle_cycles"], settling["settle_cycles"])

    # Model from the ten cycles' own start: code, frequency and TDC phase
    if kind == SETTLING:
        fine_pair = dco["fine"][cl.PAIR_OFFSET]
        preset = dict(dco, c=fine_pair, f_at_c=pair["f_start_hz"])
        cl.write_fit(folder / "pair_fit.json", corner["name"], vdd, corner["temp"], preset,
                     made_by + ", its band moved to the ten cycles' start frequency")
        model_pair = cl.model_settling(folder / "pair_fit.json", dco["band"], fine_pair,
                                       gain["word"], folder / "model_pair",
                                       cycles=cl.PAIR_CYCLES, phase=pair["tdc_phase"])
        response = cl.response_mismatch(pair["f"], model_pair["f_hz"], pair["f_start_hz"])

    # Figures
    checks = PAIR if kind == SETTLING else WHOLE
    figures = [
        ("freq_error_pct", settling["freq_error_pct"], "{:.4f}"),
        ("freq_error_run", kind, "{:d}"),
        ("settling_mismatch_pct", mismatch, "{:.2f}"),
        ("settling_mismatch_run", kind, "{:d}"),
        ("power_mw", pair["power_mw"], "{:.4f}"),
        ("power_run", checks, "{:d}"),
        ("count_errors", pair["count_errors"], "{:d}"),
        ("wrong_sign_cycles", pair["wrong_sign"], "{:d}"),
        ("checks_run", checks, "{:d}"),
        ("settle_cycles", settling["settle_cycles"], "{:.3f}"),
        ("settle_start_error_pct", settling["start_error_pct"], "{:.4f}"),
        ("settle_count_errors", settling["count_errors"], "{:d}"),
        ("model_settle_cycles", model["settle_cycles"], "{:.3f}"),
        ("model_start_error_pct", model["start_error_pct"], "{:.4f}"),
        ("power_dco_mhz", pair["power_dco_hz"] / 1e6, "{:.2f}"),
        ("band", dco["band"], "{:d}"),
        ("fine_start", fine_start, "{:d}"),
        ("lsb_khz", dco["lsb_hz"] / 1e3, "{:.2f}"),
        ("tap_load_ph0_ff", tap_farads[0] * 1e15, "{:.2f}"),
        ("tap_load_ph1_ff", tap_farads[1] * 1e15, "{:.2f}"),
        ("ki_fast", gain["ki"], "{:.4g}"),
        ("gain_fast_word", gain["word"], "{:d}"),
    ]
    if kind == SETTLING:
        figures += [("pair_model_mismatch_pct", response[0], "{:.2f}"),
                    ("pair_model_mismatch_rms_pct", response[1], "{:.2f}"),
                    ("pair_model_mismatch_run", PAIR, "{:d}"),
                    ("pair_start_error_pct", pair["start_error_pct"], "{:.4f}"),
                    ("pair_fine", fine_pair, "{:d}"),
                    ("pair_tdc_phase_eighths", pair["tdc_phase"], "{:.3f}"),
                    ("pair_tdc_phase_spread_eighths", pair["tdc_phase_spread"], "{:.3f}")]
        for n, (f_run, f_model) in enumerate(zip(pair["f"], model_pair["f_hz"]), 1):
            figures += [(f"pair_c{n}_error_pct", 100 * (f_run / cl.F_TARGET - 1), "{:.4f}"),
                        (f"pair_model_c{n}_error_pct", 100 * (f_model / cl.F_TARGET - 1), "{:.4f}")]
    else:
        figures += convergence_figures
    figures += [("run_time_s", time.time() - start, "{:.0f}"),
                ("cpu_time_s", cpu_seconds(), "{:.0f}")]
    for name, value, fmt in figures:
        spicerun.figure(name, value, fmt)
    (folder / "loop_figures.json").write_text(json.dumps(
        {name: float(value) for name, value, _ in figures}, indent=1) + "\n")
    cl.say("one-cycle error from the switch, %: "
           + " ".join(f"{100 * (f / cl.F_TARGET - 1):.3f}" for f in settling["f"]))



def convergence(run, includes, vdd, dco, loads):
    """The measured code's frequency again at half the measurement's time step."""
    code = (dco["band"], dco["c"])
    f = cl.dco_frequencies(run, includes, vdd, [code] * (cl.WARM_WINDOWS + 1), 9e-9, 2e-9,
                           "dco_half_step", cl.TMAX_FREQUENCY / 2, t0=0.0,
                           loads=loads)[cl.WARM_WINDOWS, 0]
    return [("convergence_band", dco["band"], "{:d}"),
            ("convergence_fine", dco["c"], "{:d}"),
            ("convergence_step_ps", 1e12 * cl.TMAX_FREQUENCY, "{:.3f}"),
            ("convergence_f_mhz", dco["f_at_c"] / 1e6, "{:.4f}"),
            ("convergence_f_half_step_mhz", f / 1e6, "{:.4f}"),
            ("convergence_shift_lsb", (f - dco["f_at_c"]) / dco["lsb_hz"], "{:.3f}")]


def cpu_seconds():
    """User and system time of this bench and every process it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    main()
