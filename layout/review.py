#!/usr/bin/env python3
# Drawn quad against its schematic
"""Prints the drawn quad's wiring capacitance and what it moves at tt.

    python3 layout/review.py build/extracted/quad.spice

The capacitance is read from Magic's extraction (make layout).  quad_mc then
runs at tt, nominal devices, once on the schematic (devices alone, with no
wire loads) and once on the extraction, and the change in duty cycle, I/Q
spacing, output edge and power is printed.
"""

import re
import subprocess
import sys

FIGURES = ("duty_i_pct", "duty_q_pct", "iq_deg", "edge_ps", "power_mw")
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "": 1.0}


def wiring(path):
    """Capacitance at each net in fF (to ground and to other nets), and the total."""
    per_net, total = {}, 0.0
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            if not fields or fields[0][0] not in "Cc":
                continue
            if len(fields) != 4:
                raise SystemExit(f"{path}:{number}: unread capacitor: {line.strip()}")
            match = re.fullmatch(r"([-+0-9.eE]+)([fapn]?)F?", fields[3], re.I)
            if not match:
                raise SystemExit(f"{path}:{number}: unread value {fields[3]}")
            value = float(match.group(1)) * UNITS[match.group(2).lower()] * 1e15
            total += value
            for net in fields[1:3]:
                per_net[net] = per_net.get(net, 0.0) + value
    if not per_net:
        raise SystemExit(f"{path}: no capacitor")
    return per_net, total


def figures(text, corner="tt"):
    """The figures of one 'quad_mc CORNER: name=value, ...' line of signoff sim."""
    match = re.search(rf"^quad_mc {corner}: (.*)$", text, re.M)
    if not match:
        raise SystemExit(f"review: no quad_mc {corner} line in the run's output")
    values = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise SystemExit(f"review: unread figure {item}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"review: quad_mc printed no {', '.join(missing)}")
    return values


def simulate(schematic):
    out = "build/layout/review-" + ("schematic" if schematic else "extracted")
    command = ["signoff", "sim", "signoff/quad.toml", "quad_mc", "--corner", "tt",
               "--samples", "0", "--out", out] + (["--schematic"] if schematic else [])
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: review.py EXTRACTED")
    per_net, total = wiring(sys.argv[1])

    # wiring
    print(f"review: wiring capacitance of the drawn quad {total:.1f} fF; largest nets (fF, "
          "to ground and to other nets):")
    signals = sorted((net for net in per_net if net not in ("VDD", "VSS")),
                     key=lambda net: -per_net[net])
    for net in signals[:12]:
        print(f"  {net:10s} {per_net[net]:6.1f}")

    # the mirror pairs of the two halves
    pairs = [("o1", "o2"), ("xbi_b", "xbq_b"), ("i", "q")] + sorted(
        (net, "xf2_" + net[4:]) for net in per_net if net.startswith("xf1_"))
    missing = [pair for pair in pairs if pair[1] not in per_net]
    if missing:
        raise SystemExit(f"review: no mirror net for {', '.join(a for a, _ in missing)}")
    worst = max(pairs, key=lambda pair: abs(per_net[pair[0]] - per_net[pair[1]]))
    print(f"review: {len(pairs)} nets of CLK_I's half against their mirror in CLK_Q's; largest "
          f"difference {worst[0]}/{worst[1]} {per_net[worst[0]]:.2f}/{per_net[worst[1]]:.2f} fF")

    # the two runs at tt, side by side
    print("review: quad_mc at tt, nominal devices, schematic and extracted ...", flush=True)
    runs = {"schematic": simulate(True), "extracted": simulate(False)}
    results = {}
    for name, run in runs.items():
        text, _ = run.communicate()
        if run.returncode != 0:
            print(text)
            raise SystemExit(f"review: the {name} run failed")
        results[name] = figures(text)
    print(f"  {'figure':12s} {'schematic':>10s} {'extracted':>10s} {'change':>9s}")
    for name in FIGURES:
        a, b = results["schematic"][name], results["extracted"][name]
        print(f"  {name:12s} {a:10.3f} {b:10.3f} {b - a:+9.3f}")


if __name__ == "__main__":
    main()
