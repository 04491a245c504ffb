"""Committed model fits, made by the blocks bench at each corner"""
import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
OUT = ROOT / "tests" / "cases" / "fits"
RUNS = ROOT / "build" / "signoff" / "troughtrack.sim.blocks" / "spec" / "blocks"
KEEP = ROOT / "build" / "fits"


def take(corner, run):
    """Copy the fit of a finished blocks run at CORNER into the committed fits."""
    made, log = run / "fit.json", run / "command.log"
    text = log.read_text(errors="replace") if log.exists() else "bench failed: no command.log"
    # the fit is written before the model's cases run, so a later failure leaves it whole
    before_fit = text.split("fit written to")[0]
    if "fit written to" not in text or "bench failed" in before_fit or not made.exists():
        print(f"make_fits: the blocks bench at {corner} failed before its fit; see {log}", file=sys.stderr)
        return False
    if "bench failed" in text:
        print(f"make_fits: the blocks bench at {corner} failed after its fit, in the model's cases; "
              f"the fit is taken, see {log}", file=sys.stderr)
    fit = json.loads(made.read_text())
    if fit.get("corner") != corner:
        print(f"make_fits: {made} is a fit at {fit.get('corner')}, not {corner}", file=sys.stderr)
        return False
    KEEP.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(log, KEEP / f"{corner}.log")
    fit["made_by"] = f"make fits (bench/make_fits.py): {fit['made_by']}"
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{corner}.json").write_text(json.dumps(fit, indent=1) + "\n")
    print(f"make_fits: wrote {OUT / f'{corner}.json'}", file=sys.stderr, flush=True)
    return True


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--from", dest="runs", type=Path,
                        help="take the fits from finished blocks runs under this folder (one folder a corner)")
    args = parser.parse_args(argv)

    for corner in args.corners:
        if args.runs is None:
            # run the whole bench; the model's rows in its log show what the fit gives
            print(f"make_fits: blocks at {corner}", file=sys.stderr, flush=True)
            subprocess.run(["signoff", "sim", "signoff/troughtrack.toml", "blocks", "--corner", corner], cwd=ROOT)
            run = RUNS / corner
        else:
            run = args.runs / corner
        if not take(corner, run):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
