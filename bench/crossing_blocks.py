#!/usr/bin/env python3
"""Crossing corners: the shortest deck of por, quad, refbuf and codereg, once.

Runs outside CI. Each deck is run at the crossings that the specification's
ranges allow but signoff's corners do not visit: slow and cold, fast and hot
at the low supply, and each process skew with the other end's resistors and
capacitors. The model section is the process's section of the kit's
libs.tech/combined/sky130.lib.spice with its resistor and capacitor corner
files swapped for the case's. Figures are printed as `deck case name = value`;
progress goes to stderr. Exits non-zero if a run fails or prints no figure.

    python3 bench/crossing_blocks.py [DECK ...]
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
OUT = ROOT / "build/crossing"
DRAWN = {"quad": "build/layout/quad.ext.spice"}

DECKS = ["por_ramp", "quad_mc", "quad_gate", "ref_edge", "codereg_skew"]

# name: process, vdd, temperature, resistor and capacitor corner
CASES = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low": ("ff", 1.71, 125, "low", "low"),
    "ss_hot_rc_low": ("ss", 1.71, 125, "low", "low"),
    "ff_cold_rc_high": ("ff", 1.89, -40, "high", "high"),
}

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def model_section(process, res, cap):
    """The kit's .lib section for the process, with the case's R and C corner files."""
    text = (KIT / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}", text, re.M | re.S)
    if not match:
        raise SystemExit(f"crossing: no section {process} in {KIT / 'sky130.lib.spice'}")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    lines = []
    for line in match.group(1).splitlines():
        line = line.replace("parameters_res_nom", f"parameters_res_{res}")
        line = line.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        line = line.replace("res_typical__cap_typical", rescap)
        if line.startswith(".include "):
            line = f".include {KIT / line.split()[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def cell_netlist(cell):
    """A cell's netlist: the drawn quad's extraction (make layout), else the schematic."""
    if cell in DRAWN:
        path = ROOT / DRAWN[cell]
        if not path.exists():
            raise SystemExit(f"crossing: {path} is missing; run make layout first")
        return path
    return ROOT / "spice" / f"{cell}.spice"


def deck_text(deck, case):
    """The deck with its own cells inlined and the case's models, supply and temperature."""
    process, vdd, temp, res, cap = CASES[case]
    title, *body = (ROOT / "bench" / f"{deck}.sp").read_text().splitlines()
    lines = [title, model_section(process, res, cap), f".option seed=1", f".temp {temp}"]
    for line in body:
        include = re.match(r"\.include \.\./spice/(\w+)\.spice", line)
        if include:
            lines.append(cell_netlist(include.group(1)).read_text())
        elif re.match(r"\.param vdd=", line):
            lines.append(f".param vdd={vdd}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck, case):
    folder = OUT / deck / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck_text(deck, case))
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = re.findall(r"^(\w+) = (\S+)$", log, re.M)
    failed = result.returncode != 0 or not figures or any(value == "failed" for _, value in figures) \
        or re.search(r"^(Error|ERROR)\b|Timestep too small", log, re.M)
    return figures, bool(failed), time.time() - start


def main():
    decks = sys.argv[1:] or DECKS
    bad = 0
    for deck in decks:
        for case in CASES:
            print(f"crossing: {deck} at {case} ...", file=sys.stderr, flush=True)
            figures, failed, seconds = run(deck, case)
            for name, value in figures:
                print(f"{deck} {case} {name} = {value}")
            print(f"{deck} {case} run_time_s = {seconds:.1f}")
            if failed:
                bad += 1
                print(f"crossing: {deck} at {case} failed, see {OUT / deck / case / 'run.log'}", file=sys.stderr)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
