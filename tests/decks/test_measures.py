#!/usr/bin/env python3
"""Known-answer tests of the measures in the blocks' decks.

Each test keeps a deck's own Options, Parameters, Measures and Control
sections and puts ideal sources with known edges where its Include, Sources
and DUT sections were, then checks what the deck prints. Run from the
project's root: python3 tests/decks/test_measures.py
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def with_stimulus(deck, stimulus):
    """The deck's title, Options, Parameters and Measures to the end, around the stimulus."""
    text = (ROOT / "bench" / f"{deck}.sp").read_text()
    title = text.splitlines()[0]
    options = text[text.index("*---- Options"):text.index("*---- Sources")]
    measures = text[text.index("*---- Measures"):]
    return f"{title}\n{options}\n{stimulus}\n{measures}"


def run(deck, stimulus):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "run.sp").write_text(with_stimulus(deck, stimulus))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))


def edge(t, v0, v1, width=20e-12):
    """PWL points of one straight edge centred on t."""
    return f"{t - width / 2:.6e} {v0} {t + width / 2:.6e} {v1}"


def pwl(start, edges):
    return "PWL(0 " + str(start) + " " + " ".join(edges) + ")"


failures = 0


def check(name, figures, key, expected, tolerance):
    global failures
    value = figures.get(key)
    if expected == "failed":
        good = value in (None, "failed")
    else:
        good = value not in (None, "failed") and abs(float(value) - expected) <= tolerance
    print(f"{'ok  ' if good else 'FAIL'} {name}: {key} = {value} (expected {expected})", file=sys.stderr)
    failures += not good


# ---- codereg_skew -----------------------------------------------------------
# Clock mid-swing at 20.05, 45.05 and 70.05 ns; edge 2 and edge 3 are judged.

def codereg(arrivals2, arrivals3):
    """Fine bits 0-8 start high, bit 9 low; arrivals in ps after edges 2 and 3 (None: no edge)."""
    lines = ["Vdd VDD 0 {vdd}", "Vck clk 0 PULSE(0 {vdd} 20n 100p 100p 12.4n 25n)"]
    for bit in range(10):
        high = bit < 9
        points = []
        for t_clock, arrivals, level in ((45.05e-9, arrivals2, high), (70.05e-9, arrivals3, not high)):
            if arrivals[bit] is not None:
                before, after = ("1.8", "0") if level else ("0", "1.8")
                points.append(edge(t_clock + arrivals[bit] * 1e-12, before, after))
        lines.append(f"Vf{bit} fine{bit} 0 {pwl('1.8' if high else '0', points)}")
    return "\n".join(lines)


figures = run("codereg_skew", codereg([300] * 9 + [310], [305] * 9 + [290]))
check("codereg, wider spread on the way down", figures, "skew_ps", 15, 0.5)
check("codereg, wider spread on the way down", figures, "clk_to_out_ps", 310, 0.5)
figures = run("codereg_skew", codereg([300] * 4 + [330] + [300] * 4 + [310], [305] * 9 + [290]))
check("codereg, wider spread on the way up", figures, "skew_ps", 30, 0.5)
check("codereg, wider spread on the way up", figures, "clk_to_out_ps", 330, 0.5)
figures = run("codereg_skew", codereg([300] * 9 + [310], [305] * 5 + [None] + [305] * 3 + [290]))
check("codereg, a bit that never arrives", figures, "skew_ps", "failed", 0)

# ---- quad_gate --------------------------------------------------------------
# Supply and reset as the deck's run has them; en first rises at t_en = 440 ns,
# the brown-out starts at t_bo = 505 ns. Output period 6.25 ns.

def quad(i_edges, q_edges, rerelease=True):
    vdd = ("Vdd VDD 0 PWL(0 0 100n 1.8 505n 1.8 515n 0.9 715n 0.9 725n 1.8)\n"
           "Ehalf half 0 VDD 0 0.5")
    por = ["350n 0 350.1n 1.8 629n 1.8 629.1n 0"] + (["990n 0 990.1n 1.8"] if rerelease else [])
    return (f"{vdd}\nVpor por_n 0 PWL(0 0 {' '.join(por)})\n"
            f"Vi i 0 {pwl(0, i_edges)}\nVq q 0 {pwl(0, q_edges)}")


def train(start, highs, lows):
    """Edges of a pulse train: high and low times in ns, alternately, from start."""
    points, t, level = [], start, 0
    for high, low in zip(highs, lows):
        points.append(edge(t * 1e-9, 0, 1.8))
        t += high
        points.append(edge(t * 1e-9, 1.8, 0))
        t += low
    return points


regular = train(441, [3.125] * 6, [3.125] * 6)
shifted = train(442.5625, [3.125] * 6, [3.125] * 6)
short_high = train(441, [3.125, 3.125, 2.0, 3.125, 3.125, 3.125], [3.125] * 6)
short_low = train(441, [3.125] * 6, [3.125, 3.125, 3.125, 1.75, 3.125, 3.125])
early = [edge(200e-9, 0, 1.8), edge(203e-9, 1.8, 0)]
late = [edge(1000e-9, 0, 1.8), edge(1003e-9, 1.8, 0)]

figures = run("quad_gate", quad(short_high, shifted))
check("quad, short high pulse on i", figures, "short_pulse", 2.0 / 6.25, 0.005)
check("quad, short high pulse on i", figures, "early_pulses", 0, 0)
figures = run("quad_gate", quad(regular, short_low))
check("quad, short low time on q", figures, "short_pulse", 1.75 / 6.25, 0.005)
figures = run("quad_gate", quad(early + regular, shifted + late))
check("quad, one pulse before the enable and one after the brown-out", figures, "early_pulses", 2, 0)
check("quad, regular pulses", figures, "short_pulse", 0.5, 0.005)
figures = run("quad_gate", quad(regular, shifted, rerelease=False))
check("quad, no release after the brown-out", figures, "early_pulses", "failed", 0)

# ---- por_ramp ---------------------------------------------------------------
# The deck's supply: 0 -> 1.8 V in 10 us (0.18 V/us), droop at 12 us.

def por(por_n_points, det_rise):
    vdd = ("Vdd VDD 0 PWL(0 0 10u 1.8 12u 1.8 12.01u 1.71 13.01u 1.71 13.02u 1.8 15u 1.8 16u 1.0 "
           "17u 1.0 18u 1.8 20u 1.8 20.1u 0 22u 0 23u 1.8)\nEhalf half 0 VDD 0 0.5")
    stand_in = (".subckt por por_n VDD VSS\n"
                f"Vdet det VSS PWL(0 0 {det_rise} 0 {det_rise + 1e-9:.6e} 1.8)\n"
                f"Vout por_n VSS PWL(0 0 {por_n_points})\n.ends por")
    return f"{vdd}\n{stand_in}\nXdut por_n VDD 0 por"


clean = "7.5u 0 7.501u 1.8 15.5u 1.8 15.501u 0 22.8u 0 22.801u 1.8"
figures = run("por_ramp", por(clean, 7.25e-6))
check("por, release at 7.5 us", figures, "release_v", 1.35, 0.002)
check("por, release at 7.5 us", figures, "delay_ns", 250, 2)
check("por, release at 7.5 us", figures, "droop_trips", 0, 0)
check("por, release at 7.5 us", figures, "hold_pct", 0, 0.01)
bumped = "2u 0 2.01u 0.1 2.1u 0.1 2.11u 0 " + clean.replace("7.5u 0 7.501u 1.8 ", "7.5u 0 7.501u 1.8 12.2u 1.8 12.201u 0 12.5u 0 12.501u 1.8 ")
figures = run("por_ramp", por(bumped, 7.25e-6))
check("por, bump at 2 us and a trip in the droop", figures, "hold_pct", 100 * 0.1 / 0.36, 0.5)
check("por, bump at 2 us and a trip in the droop", figures, "droop_trips", 1, 0)
figures = run("por_ramp", por("15.5u 0", 7.25e-6))
check("por, never released", figures, "release_v", "failed", 0)

# ---- ref_edge ---------------------------------------------------------------
# ref_clk rises 10-90 % in a known time at 3 ns and falls at 4 ns; the first
# run reads the rise and the second the fall.

def ref(rise_ps, fall_ps):
    rise, fall = rise_ps * 1e-12 / 0.8, fall_ps * 1e-12 / 0.8
    return ("Vdd VDD 0 {vdd}\nVsrc in 0 PULSE(0 {vdd} 1n {ramp} {ramp} 10n 25n)\n"
            f"Vref ref_clk 0 PWL(0 0 3n 0 {3e-9 + rise:.6e} 1.8 4n 1.8 {4e-9 + fall:.6e} 0)")


figures = run("ref_edge", ref(100, 80))
check("ref, slower rise", figures, "edge_ps", 100, 0.5)
figures = run("ref_edge", ref(90, 120))
check("ref, slower fall", figures, "edge_ps", 120, 0.5)

# ---- quad_mc ----------------------------------------------------------------
# Output period 6.25 ns from 11.5 ns on; straight edges with known 10-90 % times.

def quad_outputs(high_i, delay_q, edges_i, edges_q, q_runs=True):
    def train(start, high, rise, fall):
        points = []
        for k in range(3):
            t = start + k * 6.25e-9
            points += [f"{t:.6e} 0 {t + rise / 0.8:.6e} 1.8", f"{t + high:.6e} 1.8 {t + high + fall / 0.8:.6e} 0"]
        return "PWL(0 0 " + " ".join(points) + ")"
    lines = ["Vdd VDD 0 {vdd}", "Rload VDD 0 1k",
             f"Vi i 0 {train(11.5e-9, high_i, *edges_i)}"]
    lines.append(f"Vq q 0 {train(11.5e-9 + delay_q, 3.125e-9, *edges_q)}" if q_runs else "Vq q 0 0")
    return "\n".join(lines)


def mid(edge_ns):
    """Where a straight edge of this 10-90 % time crosses mid-swing, from its start."""
    return edge_ns / 0.8 / 2


figures = run("quad_mc", quad_outputs(3.0e-9, 1.6e-9, (100e-12, 150e-12), (120e-12, 110e-12)))
check("quad_mc, 48 % duty on i", figures, "duty_i_pct", 100 * (3.0 + mid(0.150) - mid(0.100)) / 6.25, 0.05)
check("quad_mc, 92 degrees", figures, "iq_deg", 360 * (1.6 + mid(0.120) - mid(0.100)) / 6.25, 0.05)
check("quad_mc, slowest edge a fall of i", figures, "edge_ps", 150, 0.5)
figures = run("quad_mc", quad_outputs(3.125e-9, 1.5625e-9, (100e-12, 100e-12), (120e-12, 160e-12)))
check("quad_mc, slowest edge a fall of q", figures, "edge_ps", 160, 0.5)
check("quad_mc, 50 % duty on q", figures, "duty_q_pct", 100 * (3.125 + mid(0.160) - mid(0.120)) / 6.25, 0.05)
figures = run("quad_mc", quad_outputs(3.0e-9, 1.6e-9, (100e-12, 150e-12), (120e-12, 110e-12), q_runs=False))
check("quad_mc, q never rises", figures, "iq_deg", "failed", 0)

print(f"test_measures: {failures} failed", file=sys.stderr)
sys.exit(1 if failures else 0)
