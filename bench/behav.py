"""behav: the closed-loop run on behavioural blocks, the fast regression (`make behav`).

The same sequence and figures as bench/loop.py (see bench/loop/closedloop.py),
on spice/behav/*.spice, or on a partly swapped deck: --transistor dco,tdc runs
those blocks from spice/<block>.spice on the kit's models at the chosen corner
(the `.lib` call of the combined library). Runs outside signoff, in
build/behav/<deck>/ with its own .spiceinit (one ngspice thread).

    python3 bench/behav.py                       all behavioural, tt, < 2 min
    python3 bench/behav.py --transistor refbuf,por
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

BLOCKS = ["dco", "prediv", "tdc", "quad", "refbuf", "por"]
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.71, 125), "ff_cold": ("ff", 1.89, -40)}
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--transistor", default="", help="blocks to run as transistors, e.g. dco,tdc")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--rtl", nargs="+", default=None, help="logic sources (default rtl/*.sv)")
    ap.add_argument("--tmax", type=float, default=None, help="time-step limit, s")
    args = ap.parse_args()

    swap = [b for b in args.transistor.split(",") if b]
    unknown = sorted(set(swap) - set(BLOCKS))
    if unknown:
        spicerun.fail(f"unknown block(s) {unknown}; blocks are {BLOCKS}")
    process, vdd, temp = CORNERS[args.corner]
    label = "behav" if not swap else "tr-" + "-".join(b for b in BLOCKS if b in swap)
    folder = spicerun.ROOT / "build" / "behav" / f"{label}_{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # spicerun works in $SIGNOFF_DIR; outside signoff this regression names its own folder.
    os.environ["SIGNOFF_DIR"] = str(folder)

    lines = []
    if swap:
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        lines += [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
                  f".temp {temp}"]
    cells = {b: spicerun.ROOT / "spice" / (f"{b}.spice" if b in swap else f"behav/{b}.spice")
             for b in BLOCKS}
    for b, path in cells.items():
        if not path.exists():
            spicerun.fail(f"{path} is missing")
    dco_inc = (lines if "dco" in swap else []) + [f".include {cells['dco']}"]
    loop_inc = lines + [f".include {p}" for p in cells.values()]
    loop_inc.append(f".include {spicerun.ROOT / 'spice' / 'troughtrack.spice'}")

    # Transistor blocks: bench/loop.py's step limits; all behavioural: 20 ps.
    tmax_dco = args.tmax or (cl.TMAX_DCO if swap else 20e-12)
    tmax = args.tmax or (cl.TMAX_LOOP if swap else 20e-12)
    start = time.time()

    def run(name, deck):
        return spicerun.run(name, deck, minutes=30)

    # the whole-deck step bias applies to a transistor ring only
    dco = cl.dco_measure(run, "\n".join(dco_inc), vdd, tmax_dco,
                         bias=cl.DECK_BIAS if "dco" in swap else 0.0)
    gain = cl.gains(dco["lsb_hz"])
    cl.compile_logic(folder, dco["band"], dco["fine"], gain["ki_code"], gain["kp_code"],
                     rtl=args.rtl)
    t_loop = time.time()
    cl.closed_loop(run, "\n".join(loop_inc), vdd, tmax, name=f"loop_{args.corner}")
    fig = cl.analyse(folder, vdd)
    cl.print_figures(dco, gain, fig)
    print(f"deck: {label} at {args.corner}; DCO measurement {t_loop - start:.0f} s, "
          f"closed loop {time.time() - t_loop:.0f} s; folder {folder}", file=sys.stderr)
    print("one-cycle error, %: " + " ".join(f"{x:.3f}" for x in fig["err_cycle"]),
          file=sys.stderr)


if __name__ == "__main__":
    main()
