"""loop: troughtrack's closed loop at the corner signoff gives

The whole transistor loop takes over 30 minutes of one thread at a corner,
so CI runs the specification's pair in its place, closed around the same RTL
in d_cosim, after the DCO alone is measured at this corner (band, the codes
2 % and 0.5 % below 640 MHz, fine LSB):

  run 1  settling run: behavioural oscillator, dividers and TDC
         (spice/behav/dco, prediv, quad, tdc), the oscillator fitted to that
         measurement, the other cells as transistors; 48 reference cycles
         from 2 % below target. The TDC is behavioural too: a transistor
         TDC needs all eight taps as analog nodes, whose edges hold the time
         step near 20 ps and double the run; its count is checked on
         transistors in run 2.
  run 2  ten reference cycles on transistors alone (every cell, the top with
         codereg), started in lock 0.5 % below target from preset codes and
         voltages, both outputs into 0.5 pF
  run 3  the whole transistor loop, 48 cycles from 2 % below target; only
         with TROUGHTRACK_LOOP=whole (make loop-all), in place of runs 1 and 2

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
BEHAVIOURAL = ("dco", "prediv", "quad", "tdc")



def main():
    start = time.time()
    corner = spicerun.corner()
    folder, vdd = corner["dir"], corner["vdd"]
    mode = os.environ.get("TROUGHTRACK_LOOP", "pair")
    if mode not in ("pair", "whole"):
        spicerun.fail(f"TROUGHTRACK_LOOP={mode}: pair or whole")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header, netlist = spicerun.env("HEADER"), spicerun.env("NETLIST")
    top = spicerun.ROOT / "spice" / "troughtrack.spice"
    std = cl.std_cells()

    def run(name, deck):
        cl.say(f"{corner['name']}: {name} ({time.time() - start:.0f} s in)")
        return spicerun.run(name, deck, minutes=85)

    # DCO alone
    dco = cl.dco_measure(run, f".include {header}\n.include {netlist}", vdd)
    gain = cl.gains(dco["lsb_hz"])
    cl.compile_logic(folder)
    fine_start = dco["fine"][cl.START_OFFSET]

    transistors = [f".include {header}", f".include {netlist}", f".include {top}",
                   f".include {std}"]
    ring = [".ic " + " ".join(f"v(xtop.xdco.{node})={level * vdd:g}"
                              for node, level in cl.RING_PRESET.items())]
    if mode == "pair":
        # Run 2: ten cycles on transistors
        cl.write_sequence(folder, dco["band"], dco["fine"][cl.PAIR_OFFSET], gain["word"],
                          cl.PAIR_CYCLES)
        cl.closed_loop(run, "pair", "\n".join(transistors), corner["name"], vdd,
                       cl.PAIR_CYCLES, ics=ring)
        pair = cl.pair_figures(folder, vdd)
        cl.keep(folder, "pair")

        # Run 1: behavioural oscillator, dividers and TDC
        fit = cl.dco_fit(dco)
        cells = cl.netlist_without(netlist, BEHAVIOURAL, folder / "cells_settling.spice")
        behav = [spicerun.ROOT / "spice" / "behav" / f"{b}.spice" for b in BEHAVIOURAL]
        params = (f".param behav_f0_ghz={fit['f0_hz'] / 1e9:.9g} "
                  f"behav_dband_ghz={fit['dband_hz'] / 1e9:.9g} "
                  f"behav_lsb_ghz={fit['lsb_hz'] / 1e9:.9g}")
        cl.write_sequence(folder, dco["band"], fine_start, gain["word"], cl.LOOP_CYCLES)
        cl.closed_loop(run, "settling", "\n".join(
            [f".include {header}", f".include {cells}"] + [f".include {p}" for p in behav]
            + [f".include {top}", f".include {std}"]),
            corner["name"], vdd, cl.LOOP_CYCLES, params=params)
        settling = cl.settling_figures(folder, vdd, power=False)
        cl.keep(folder, "settling")
        kind = SETTLING
    else:
        # Run 3: the whole transistor loop
        cl.write_sequence(folder, dco["band"], fine_start, gain["word"], cl.LOOP_CYCLES)
        cl.closed_loop(run, "whole", "\n".join(transistors), corner["name"], vdd,
                       cl.LOOP_CYCLES, ics=ring)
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
        ("ki_fast", gain["ki"], "{:.4g}"),
        ("gain_fast_word", gain["word"], "{:d}"),
    ]
    if kind == SETTLING:
        figures += [("pair_start_error_pct", pair["start_error_pct"], "{:.4f}"),
                    ("pair_fine", dco["fine"][cl.PAIR_OFFSET], "{:d}")]
    figures += [("run_time_s", time.time() - start, "{:.0f}"),
                ("cpu_time_s", cpu_seconds(), "{:.0f}")]
    for name, value, fmt in figures:
        spicerun.figure(name, value, fmt)
    (folder / "loop_figures.json").write_text(json.dumps(
        {name: float(value) for name, value, _ in figures}, indent=1) + "\n")
    cl.say("one-cycle error from the switch, %: "
           + " ".join(f"{100 * (f / cl.F_TARGET - 1):.3f}" for f in settling["f"]))



def cpu_seconds():
    """User and system time of this bench and every process it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    main()
