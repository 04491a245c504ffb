"""Committed model fits, made by the blocks bench at each corner"""
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
OUT = ROOT / "tests" / "cases" / "fits"
RUNS = ROOT / "build" / "signoff" / "troughtrack.sim.blocks" / "spec" / "blocks"


def main(corners):
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        print(f"make_fits: blocks at {corner}", file=sys.stderr, flush=True)
        # signoff sim reports the model's rows as missing, since the bench stops at the fit
        env = dict(os.environ, BLOCKS_FIT_ONLY="1")
        subprocess.run(["signoff", "sim", "signoff/troughtrack.toml", "blocks", "--corner", corner],
                       cwd=ROOT, env=env)
        made = RUNS / corner / "fit.json"
        log = RUNS / corner / "command.log"
        text = log.read_text(errors="replace") if log.exists() else "bench failed: no command.log"
        if "bench failed" in text or not made.exists():
            print(f"make_fits: the blocks bench at {corner} failed or wrote no fit; see {log}", file=sys.stderr)
            return 1
        keep = ROOT / "build" / "fits"
        keep.mkdir(parents=True, exist_ok=True)
        (keep / f"{corner}.log").write_text(text)
        fit = json.loads(made.read_text())
        fit["made_by"] = f"make fits (bench/make_fits.py): {fit['made_by']}"
        (OUT / f"{corner}.json").write_text(json.dumps(fit, indent=1) + "\n")
        print(f"make_fits: wrote {OUT / f'{corner}.json'}", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or CORNERS))
