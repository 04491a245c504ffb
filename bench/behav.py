"""behav: the closed-loop run on behavioural blocks (make behav)

The settling run of bench/loop.py, on spice/behav/*.spice or a partly swapped
deck, outside signoff, in build/behav/DECK_CORNER/. --transistor takes cells
from spice/ and reads the corner's models: refbuf, por and codereg one by one,
and "core" for dco, prediv, tdc and quad together, whose behavioural forms
pass seven of the ring's taps as digital nodes. The behavioural blocks draw no
real supply current, so no power is printed here.

    python3 bench/behav.py
    python3 bench/behav.py --transistor refbuf,codereg --corner ss_hot
"""
import argparse
import os
import sys
import time
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH / "loop"))

import spicerun                      # noqa: E402
import closedloop as cl              # noqa: E402

BLOCKS = ["dco", "prediv", "tdc", "quad", "refbuf", "por", "codereg"]
GROUPS = {"core": ["dco", "prediv", "tdc", "quad"], "refbuf": ["refbuf"], "por": ["por"],
          "codereg": ["codereg"]}
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.71, 125), "ff_cold": ("ff", 1.89, -40)}
# The architecture's first-cut code map, for the behavioural DCO
PLAN_MAP = ".param behav_f0_ghz=0.25 behav_dband_ghz=0.032 behav_lsb_ghz=0.00018"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--transistor", default="",
                        help="cells to run as transistors: core, refbuf, por, codereg")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--rtl", nargs="+", default=None, help="logic sources (default rtl/*.sv)")
    args = parser.parse_args()

    groups = [g for g in args.transistor.split(",") if g]
    unknown = sorted(set(groups) - set(GROUPS))
    if unknown:
        spicerun.fail(f"unknown cells {unknown}; choose from {sorted(GROUPS)}")
    swap = [b for g in groups for b in GROUPS[g]]
    process, vdd, temp = CORNERS[args.corner]
    label = "behav" if not swap else "tr-" + "-".join(g for g in GROUPS if g in groups)
    folder = spicerun.ROOT / "build" / "behav" / f"{label}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    os.environ["SIGNOFF_DIR"] = str(folder)

    # Cells and models
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = []
    if swap:
        models = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
                  f".temp {temp}"]
    cells = {b: spicerun.ROOT / "spice" / (f"{b}.spice" if b in swap else f"behav/{b}.spice")
             for b in BLOCKS}
    for path in cells.values():
        if not path.exists():
            spicerun.fail(f"{path} is missing")
    dco_includes = models + [PLAN_MAP, f".include {cells['dco']}"]
    loop_includes = models + [PLAN_MAP] + [f".include {p}" for p in cells.values()]
    loop_includes.append(f".include {spicerun.ROOT / 'spice' / 'troughtrack.spice'}")
    start = time.time()

    def run(name, deck):
        cl.say(f"{label} at {args.corner}: {name} ({time.time() - start:.0f} s in)")
        return spicerun.run(name, deck, minutes=60)

    # DCO, then the settling run from 2 % below target
    loads = ""
    if "dco" in swap:
        loads, _ = cl.tap_loads(run, "\n".join(models + [f".include {cells[b]}"
                                                          for b in ("tdc", "prediv", "quad")]), vdd)
    dco = cl.dco_measure(run, "\n".join(dco_includes), vdd, loads)
    gain = cl.gains(dco["lsb_hz"])
    cl.compile_logic(folder, rtl=args.rtl)
    fine = dco["fine"][cl.START_OFFSET]
    cl.write_sequence(folder, dco["band"], fine, gain["word"], cl.LOOP_CYCLES)
    cl.closed_loop(run, "settling", "\n".join(loop_includes), args.corner, vdd, cl.LOOP_CYCLES,
                   ics=cl.por_start() if "por" in swap else [])
    out = cl.settling_figures(folder, vdd, power=False)

    for name, value, fmt in [
            ("freq_error_pct", out["freq_error_pct"], "{:.4f}"),
            ("settle_cycles", out["settle_cycles"], "{:.3f}"),
            ("start_error_pct", out["start_error_pct"], "{:.4f}"),
            ("count_errors", out["count_errors"], "{:d}"),
            ("wrong_sign_cycles", out["wrong_sign"], "{:d}"),
            ("band", dco["band"], "{:d}"),
            ("fine_start", fine, "{:d}"),
            ("lsb_khz", dco["lsb_hz"] / 1e3, "{:.2f}"),
            ("ki_fast", gain["ki"], "{:.4g}"),
            ("run_time_s", time.time() - start, "{:.0f}")]:
        spicerun.figure(name, value, fmt)
    cl.say("one-cycle error from the switch, %: "
           + " ".join(f"{100 * (f / cl.F_TARGET - 1):.3f}" for f in out["f"]))


if __name__ == "__main__":
    main()
