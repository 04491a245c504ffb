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

| figure                 | run   | what                                              |
|------------------------|-------|---------------------------------------------------|
| freq_error_pct         | 1 (3) | average frequency error, last 16 of 48 cycles, %  |
| settling_mismatch_pct  | 1 (3) | model against the run, settling time, %           |
| power_mw               | 2 (3) | analog supply power (2: its ten cycles; 3: the    |
|                        |       | last 16), mW                                      |
| count_errors           | 2 (3) | cycles whose decoded TDC count misses the DCO's   |
|                        |       | own edges                                         |
| wrong_sign_cycles      | 2 (3) | cycles 4 to 10 after the switch whose frequency   |
|                        |       | has not moved toward the target                   |
| *_run                  |       | the run each of the figures above comes from      |

For review: settle_* come from run 1 (3), pair_* from run 2, model_* from
the model started at the settling run's code with its gains, power_dco_mhz
is the DCO frequency over the power window, cpu_time_s the CPU time of this
bench and its simulations.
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
        figures += [("pair_start_error_pct", pair["start_error_pct"], "{:.4f}"),
                    ("pair_fine", dco["fine"][cl.PAIR_OFFSET], "{:d}")]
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
