"""Shared plumbing for troughtrack's command benches.

A command bench runs under `signoff sim` / `signoff run`, which set
SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_DIR, SIGNOFF_HEADER (the
corner's model section) and SIGNOFF_NETLIST (the listed cells). Every deck a
bench writes includes both, runs in SIGNOFF_DIR, and keeps ngspice's output in
a log file there: stdout carries only `name = value` figures, because signoff
reads every such line as one.

Any failure (ngspice exit code, an error line in the log, a measure that found
nothing, a missing vector) ends the bench with a non-zero exit, so no figure is
printed that a simulation at this corner did not make.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines of an ngspice log that make its results worthless.
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit", re.M)
_MEAS = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)
_MEAS_FAILED = re.compile(r"^\s*(?:Error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.M | re.I)


def fail(message):
    """End the bench: a figure it cannot make is never printed as a pass or a zero."""
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        fail(f"SIGNOFF_{name} is not set: run this bench through `signoff sim` or `signoff run`")
    return value


def corner():
    """The corner signoff gives: name, process, vdd (V), temp (C), and the run folder."""
    return {"name": env("CORNER"), "process": env("PROCESS"), "vdd": float(env("VDD")),
            "temp": float(env("TEMP")), "dir": Path(env("DIR"))}


def figure(name, value, fmt="{:.6g}"):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        fail(f"figure {name} has no value")
    print(f"{name} = {fmt.format(value)}", flush=True)


def deck_head(title, extra_includes=()):
    """Title, the corner's models, the listed cells and any further includes."""
    lines = [f"* {title}", f".include {env('HEADER')}", f".include {env('NETLIST')}"]
    lines += [f".include {path}" for path in extra_includes]
    return "\n".join(lines) + "\n"


def run(name, deck, minutes=30, expect_meas=()):
    """Write DECK as NAME.sp in the run folder, run ngspice there, return (log text, {meas: value}).

    Fails the bench on a non-zero exit, an error line, a failed measure or a
    missing expected measure.
    """
    folder = Path(env("DIR"))
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=open(log, "w"),
                              stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        fail(f"ngspice run {name} timed out after {minutes} min; see {log}")
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        fail(f"ngspice run {name} exited {done.returncode}; see {log}")
    bad = [m.group(0).strip() for m in _ERROR.finditer(text)]
    if bad:
        fail(f"ngspice run {name}: {bad[0]}; see {log}")
    missed = [a or b for a, b in _MEAS_FAILED.findall(text)]
    if missed:
        fail(f"ngspice run {name}: measure {missed[0]} failed; see {log}")
    values = {k.lower(): float(v) for k, v in _MEAS.findall(text)}
    for want in expect_meas:
        if want.lower() not in values:
            fail(f"ngspice run {name}: measure {want} missing; see {log}")
    return text, values


def read_wrdata(path, columns):
    """Read an ngspice `wrdata` file of COLUMNS vectors (one time column each) into (t, [v...])."""
    path = Path(path)
    if not path.exists():
        fail(f"{path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or len(data) < 2:
        fail(f"{path} does not hold {columns} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def crossings(t, v, level, rising=True):
    """Times at which V crosses LEVEL in one direction, linearly interpolated."""
    s = np.sign(v - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
