"""Closed-loop runs of troughtrack"""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

import spicerun

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure                   # noqa: E402
from model.phase import decode              # noqa: E402

# Loop under test
F_REF = 40e6
T_REF = 1 / F_REF
N_TARGET = 16.0
F_TARGET = N_TARGET * F_REF
START_OFFSET = -0.02        # the settling runs start 2 % below target
PAIR_OFFSET = -0.005        # the ten transistor cycles start 0.5 % below target
LOOP_CYCLES = 48
LAST = 16
PAIR_CYCLES = 10
SIGN_FROM = 4               # at D = 3 the correction shows from this cycle on
G_FAST = 0.108              # loop gain of the 1 MHz gear, the logic's nominal
KP_FAST = 0                 # the logic's nominal proportional gain of that gear
COUNT_SLACK = 1.25          # eighths: a right count differs by under one step
PHASE_STEPS = 1000          # trial fractions of an eighth for the TDC's sampling delay
SETTLED_LSB = 0.25          # a code read to a quarter LSB, under the rounding of the code
WARM_WINDOWS = 2            # 9 ns windows before a frequency is read from en
RING_STEADY = 0.02          # ring periods before the first sample within 2 % of its period

# Register map of the logic
CTRL, TARGET, GUARD, MANUAL, GAIN_FAST = 0, 1, 2, 3, 4
END = 8                     # the wrapper's end marker, not a register
MODE_MANUAL, MODE_FALLBACK = 0, 2
SWITCH_EDGE = 3             # reference edge that takes CTRL = fallback
REF_DELAY = 8e-9            # the reference source's first rise starts here
# The ten transistor cycles start with the code register preset, so no
# reference cycle is spent loading it and the switch comes at the second edge.
# The first edge comes late because the ring's period creeps after its enable
# (within 0.03 LSB only 17 ns after en at ss_hot, dco_lsb of the CI run of
# commit 611c12f), and that edge opens the preset window.
PAIR_SWITCH_EDGE = 2
PAIR_REF_DELAY = 20e-9

# Time steps. The ring's simulated frequency falls with a coarser step (tt,
# band 15: -0.69 % at 50 ps, -0.17 % at 25 ps, -0.04 % at 12.5 ps against
# the next finer step), so frequencies are read at TMAX_FREQUENCY, where
# halving the step moves them by under one fine code. Bands are ranked and
# codes located at TMAX_RANK, and the loops run at TMAX_LOOP, 50 steps a
# cycle at 640 MHz; each run prints where it started.
TMAX_RANK = 25e-12
TMAX_FREQUENCY = 6.25e-12
TMAX_LOOP = 31.25e-12

# The logic's output pins, from the kit's Liberty at the nearest corner
# (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95): delay from ref_clk through the
# clock root (sky130_fd_sc_hd__clkbuf_16 into 60 fF), sky130_fd_sc_hd__dfxtp_1
# and sky130_fd_sc_hd__buf_2, and the buf_2's drive as a resistance giving its
# 10-90 % transition into 25 fF (2.2 R C)
LOGIC_DELAY = {"tt": 540e-12, "ss_hot": 1060e-12, "ff_cold": 360e-12}
LOGIC_DRIVE = {"tt": 2.3e3, "ss_hot": 3.8e3, "ff_cold": 1.8e3}

CODE_BITS = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(10)]


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def fill(template, **values):
    """Fill the @NAME@ placeholders of a deck template; one left unfilled fails."""
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    live = "".join(line.split("$")[0] for line in text.splitlines() if not line.startswith("*"))
    if "@" in live:
        spicerun.fail(f"{template}: a placeholder was left unfilled")
    return text


# DCO measurement

def tap_loads(run, includes, vdd):
    """Capacitors standing in for what each ring tap drives in the top, from the
    charge the top's next stages draw over a tap edge at this corner."""
    taps, measures = [], []
    for k in range(8):
        taps.append(f"Vp{k} p{k} 0 PWL(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0)")
        taps.append(f"Vs{k} p{k} ph{k} 0")
        measures.append(f".meas tran qr{k} integ i(Vs{k}) from=1.9n to=3.9n")
        measures.append(f".meas tran qf{k} integ i(Vs{k}) from=5.9n to=7.9n")
    deck = fill("tap_loads.sp", TITLE="tap_loads", INCLUDES=includes, VDD=vdd,
                TAPS="\n".join(taps), MEASURES="\n".join(measures))
    _, values = run("tap_loads", deck)
    missing = [f"q{e}{k}" for e in "rf" for k in range(8) if f"q{e}{k}" not in values]
    if missing:
        spicerun.fail(f"tap_loads: no value for {', '.join(missing)}")
    loads = [(values[f"qr{k}"] - values[f"qf{k}"]) / 2 / vdd for k in range(8)]
    if not all(1e-15 < c < 100e-15 for c in loads):
        spicerun.fail("tap_loads: a tap load outside 1-100 fF: "
                      + ", ".join(f"{c * 1e15:.2f}" for c in loads))
    return "\n".join(f"Cph{k} ph{k} 0 {c * 1e15:.2f}f" for k, c in enumerate(loads)), loads


def code_sources(steps, t0, dwell, vdd, edge=50e-12):
    """PWL sources for the 15 code bits: step i holds (band, fine) from t0 + i dwell."""
    lines = []
    for name in CODE_BITS:
        bit = int(name[-1])
        levels = [vdd if ((band if name.startswith("band") else fine) >> bit) & 1 else 0.0
                  for band, fine in steps]
        level_prev = levels[0] if t0 == 0 else 0.0
        points = [f"0 {level_prev:g}"]
        for i, level in enumerate(levels):
            t = t0 + i * dwell
            if level != level_prev:
                points.append(f"{t:.6e} {level_prev:g} {t + edge:.6e} {level:g}")
                level_prev = level
        lines.append(f"V{name} {name} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def window_frequency(edges, lo, hi):
    """Frequency from the rising edges in [lo, hi), and from each half of them."""
    e = edges[(edges >= lo) & (edges < hi)]
    if len(e) < 2:
        return np.nan, np.nan, np.nan
    whole = (len(e) - 1) / (e[-1] - e[0])
    if len(e) < 4:
        return whole, np.nan, np.nan
    m = len(e) // 2
    return whole, m / (e[m] - e[0]), (len(e) - 1 - m) / (e[-1] - e[m])


def dco_frequencies(run, includes, vdd, steps, dwell, settle, name, tmax, rank_only=False,
                    t0=5e-9, loads=""):
    """One transient of the DCO through STEPS: each code's frequency, Hz, and its halves.

    A code with fewer than two ph0 edges fails the bench, except in a ranking
    (RANK_ONLY), where it is a band too slow to matter and gets NaN.
    """
    tstop = t0 + len(steps) * dwell
    deck = fill("dco_steps.sp", TITLE=name, WAVE=f"{name}_wave.txt", INCLUDES=includes, VDD=vdd,
                LOADS=loads,
                DWELL=f"{dwell * 1e9:g} ns", SETTLE=f"{settle * 1e9:g} ns",
                CODE_SOURCES=code_sources(steps, t0, dwell, vdd),
                TSTEP=f"{tmax:.4g}", TSTOP=f"{tstop:.6e}", TMAX=f"{tmax:.4g}")
    run(name, deck)
    t, (ph0,) = spicerun.read_wrdata(Path(spicerun.env("DIR")) / f"{name}_wave.txt", 1)
    edges = spicerun.crossings(t, ph0, vdd / 2)
    out = []
    for i, code in enumerate(steps):
        lo, hi = t0 + i * dwell + settle, t0 + (i + 1) * dwell
        f = window_frequency(edges, lo, hi)
        if np.isnan(f[0]) and not rank_only:
            spicerun.fail(f"{name}: band {code[0]} fine {code[1]}: under two ph0 edges in "
                          f"{(hi - lo) * 1e9:.1f} ns, the ring does not run")
        out.append(f)
    return np.array(out)


def dco_measure(run, includes, vdd, loads, aims=(START_OFFSET, PAIR_OFFSET)):
    """Band, start codes and fine LSB of the DCO alone at this corner.

    The band whose middle code lies nearest 1 % below target (between the
    start and the target) is interpolated from five bands, and the code c for
    2 % below target located on three codes of it.
    Then c and c + 64 are read at TMAX_FREQUENCY for the LSB, and each aim's
    code is c moved by its error over the LSB. The halves of each code's
    window must agree within SETTLED_LSB.
    """
    probe = [0, 8, 16, 24, 31]
    f_probe = dco_frequencies(run, includes, vdd, [(b, 512) for b in probe], 8e-9, 2e-9,
                              "dco_bands", TMAX_RANK, rank_only=True, loads=loads)[:, 0]
    ok = np.isfinite(f_probe)
    if ok.sum() < 2 or np.any(np.diff(f_probe[ok]) <= 0):
        spicerun.fail("dco_bands: the bands do not rise with the band code: "
                      + ", ".join(f"{b}:{f / 1e6:.1f}" for b, f in zip(probe, f_probe)))
    middle = F_TARGET * (1 + START_OFFSET / 2)
    f_band = np.interp(np.arange(32), np.array(probe)[ok], f_probe[ok])
    band = int(np.argmin(np.abs(f_band - middle)))
    say("bands at fine 512: " + ", ".join(f"{b}:{f / 1e6:.1f} MHz" for b, f in zip(probe, f_probe))
        + f"; band {band} chosen")

    codes = [256, 512, 768]
    f_codes = dco_frequencies(run, includes, vdd, [(band, c) for c in codes], 10e-9, 3e-9,
                              "dco_fine", TMAX_RANK, loads=loads)[:, 0]
    if np.any(np.diff(f_codes) <= 0):
        spicerun.fail(f"dco_fine: band {band} does not rise with the fine code: "
                      + ", ".join(f"{c}:{f / 1e6:.2f}" for c, f in zip(codes, f_codes)))
    f_start = F_TARGET * (1 + START_OFFSET)
    c = float(np.interp(f_start, f_codes, codes, left=np.nan, right=np.nan))
    if not np.isfinite(c):
        spicerun.fail(f"dco_fine: {f_start / 1e6:.1f} MHz lies outside band {band}'s fine codes "
                      f"256..768 ({f_codes[0] / 1e6:.1f}..{f_codes[-1] / 1e6:.1f} MHz)")
    c = int(round(c))

    # Warm the ring up first: its period creeps for over 15 ns after en
    warm = [(band, c)] * WARM_WINDOWS
    f2 = dco_frequencies(run, includes, vdd, warm + [(band, c), (band, c + 64)], 9e-9, 2e-9,
                         "dco_lsb", TMAX_FREQUENCY, t0=0.0, loads=loads)[WARM_WINDOWS:]
    lsb = (f2[1, 0] - f2[0, 0]) / 64
    if not lsb > 0:
        spicerun.fail(f"dco_lsb: the fine LSB at band {band}, code {c} is not positive")
    unsettled = np.abs(f2[:, 2] - f2[:, 1]) / lsb
    if not np.all(unsettled < SETTLED_LSB):
        spicerun.fail(f"dco_lsb: the frequency still moves by {np.nanmax(unsettled):.2f} LSB "
                      f"between the halves of a code's window")
    fines = {}
    for aim in aims:
        fine = int(round(c + (F_TARGET * (1 + aim) - f2[0, 0]) / lsb))
        if not 64 <= fine <= 1023 - 64:
            spicerun.fail(f"dco_lsb: the code for {100 * aim:+.1f} % ({fine}) is not well "
                          f"inside the fine range")
        fines[aim] = fine
    dband = float(np.polyfit(np.array(probe)[ok], f_probe[ok], 1)[0])
    say(f"band {band}: {f2[0, 0] / 1e6:.3f} MHz at fine {c}, LSB {lsb / 1e3:.1f} kHz; "
        + ", ".join(f"{100 * a:+.1f} % at fine {f}" for a, f in fines.items()))
    return {"band": band, "c": c, "f_at_c": float(f2[0, 0]), "lsb_hz": float(lsb),
            "fine": fines, "dband_hz": dband, "f_band_hz": f_band.tolist()}


def dco_fit(dco):
    """f = f0 + band dband + fine lsb: the measured DCO, exact in the measured band."""
    f0 = dco["f_at_c"] - dco["c"] * dco["lsb_hz"] - dco["band"] * dco["dband_hz"]
    if f0 <= 0:
        spicerun.fail(f"the behavioural oscillator's map gives {f0 / 1e6:.1f} MHz at code 0")
    return {"f0_hz": f0, "dband_hz": dco["dband_hz"], "lsb_hz": dco["lsb_hz"]}


def gains(lsb_hz):
    """GAIN_FAST word: Ki = g / K (K = 8 LSB / f_ref eighths a code) as m 2^s / 32, Kp nominal."""
    k = 8 * lsb_hz / F_REF
    ki = G_FAST / k
    best = min(((m, s) for m in range(16) for s in range(8)),
               key=lambda ms: (abs(ms[0] * 2 ** ms[1] / 32 - ki), -ms[0]))
    m, s = best
    if m == 0 or abs(m * 2 ** s / 32 / ki - 1) > 0.07:
        spicerun.fail(f"Ki = {ki:.4g} LSB an eighth (K = {k:.4g}) has no near mantissa and shift")
    word = (KP_FAST << 8) | (s << 4) | m
    return {"k": k, "ki": m * 2 ** s / 32, "ki_ideal": ki, "word": word}


# The logic in d_cosim

def compile_logic(folder, rtl=None):
    """iverilog the wrapper and the logic into FOLDER/logic.vvp."""
    files = [Path(f) for f in rtl] if rtl else sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl and not (ROOT / "rtl" / "troughtrack_logic.sv").exists():
        spicerun.fail("rtl/troughtrack_logic.sv is missing: the loop has no logic to run")
    for f in files:
        if not f.exists():
            spicerun.fail(f"{f} is missing")
    cmd = ["iverilog", "-g2012", "-o", "logic.vvp", "-s", "cosim_top",
           str(HERE / "cosim_top.sv")] + [str(f) for f in files]
    log = Path(folder) / "iverilog.log"
    with open(log, "w") as handle:
        done = subprocess.run(cmd, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (Path(folder) / "logic.vvp").exists():
        spicerun.fail(f"iverilog failed ({done.returncode}); see {log}")


def write_sequence(folder, band, fine, gain_word, cycles, switch=SWITCH_EDGE):
    """The wrapper's register writes: manual at (band, fine) and the gains before the
    first reference edge, then fallback at edge SWITCH for CYCLES cycles."""
    rows = [(0, MANUAL, band << 10 | fine), (0, CTRL, MODE_MANUAL), (0, GAIN_FAST, gain_word),
            (switch, CTRL, MODE_FALLBACK), (switch + cycles, END, 0)]
    (Path(folder) / "loop_writes.txt").write_text("".join(f"{e} {a} {d}\n" for e, a, d in rows))
    return rows


# The closed loop

def por_start():
    """.ic that holds por_n low at t = 0.

    With the supply up in the operating point the por has released and its
    delay capacitor is charged, so por_n rises within about 2 ns and the ring
    starts from its own enable, as at power-up. The code register holds its
    operating-point code until the first reference edge takes the logic's.
    """
    return [".ic v(por_n)=0"]


def code_preset(band, fine, vdd):
    """.ic that holds (band, fine) in the code register's slave latches at t = 0.

    The reference is low in the operating point, so each slave latch is
    closed and its keeper holds the preset until the first edge reloads the
    same code from the logic.
    """
    lines = []
    for name in CODE_BITS:
        bit = (band if name.startswith("band") else fine) >> int(name[-1]) & 1
        flop = f"xtop.xcode.x{name[0]}{name[-1]}"
        high, low = (vdd, 0.0) if bit else (0.0, vdd)
        lines.append(f".ic v({flop}.s1)={low:g} v({flop}.sl)={high:g} v(xtop.{name})={high:g}")
    return lines


def closed_loop(run, name, includes, corner, vdd, cycles, ics=(), params="",
                switch=SWITCH_EDGE, ref_delay=REF_DELAY):
    """One closed-loop transient from preset voltages, until the wrapper's end edge."""
    if corner not in LOGIC_DELAY:
        spicerun.fail(f"no logic pin timing for corner {corner}")
    tstop = ref_delay + 4e-9 + (switch + cycles + 1) * T_REF
    deck = fill("closed_loop.sp", TITLE=name, INCLUDES=includes, VDD=vdd, VHALF=f"{vdd / 2:g}",
                PARAMS=params, IC="\n".join(ics), LOGIC_DELAY=f"{LOGIC_DELAY[corner]:.4g}",
                REF_DELAY=f"{ref_delay * 1e9:g}n",
                ROUT=f"{LOGIC_DRIVE[corner]:.4g}",
                TSTOP=f"{tstop:.6e}", TMAX=f"{TMAX_LOOP:.4g}")
    text, values = run(name, deck)
    if "IC on non-existent node" in text:
        spicerun.fail(f"{name}: a preset node does not exist in the top; see {name}.log")
    return text, values


def read_edges(path):
    """Rows the wrapper logged at each rising edge of the logic's clock."""
    path = Path(path)
    if not path.exists():
        spicerun.fail(f"{path} was not written by the logic wrapper")
    names = ("time_ps edge we addr data band fine quad_en lock lol status tdc_q").split()
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(names):
            spicerun.fail(f"{path}: a row of {len(fields)} fields, {len(names)} expected: {line!r}")
        if all(f.isdigit() for f in fields):
            rows.append([int(f) for f in fields])
        elif not fields[1].isdigit() or int(fields[1]) > 0:
            spicerun.fail(f"{path}: an unknown value after reset release: {line!r}")
    if not rows:
        spicerun.fail(f"{path}: no defined row")
    table = np.array(rows)
    return {name: table[:, k] for k, name in enumerate(names)}


def dco_phase(edges):
    """phase(x): DCO cycles at times x, linear between ph0 rises."""
    def phase(x):
        x = np.atleast_1d(x)
        if np.any(x < edges[0]) or np.any(x >= edges[-1]):
            spicerun.fail("the ph0 edges do not cover the reference edges asked for")
        i = np.searchsorted(edges, x, side="right") - 1
        return i + (x - edges[i]) / (edges[i + 1] - edges[i])
    return phase


def run_record(folder, vdd):
    """Reference edges, released edge numbers, DCO phase and logged rows of one run."""
    folder = Path(folder)
    t, (ref, mark, ph0, clk_i, i_vdd) = spicerun.read_wrdata(folder / "loop_wave.txt", 5)
    log = read_edges(folder / "loop_edges.txt")
    ref_edges = spicerun.crossings(t, ref, vdd / 2)
    dco_edges = spicerun.crossings(t, ph0, vdd / 2)
    if len(dco_edges) < 2:
        spicerun.fail("the ring never ran (no ph0 edges)")
    if len(ref_edges) < 2:
        spicerun.fail("the reference has under two edges")

    # Match each logged row to its reference edge
    times = log["time_ps"] * 1e-12
    index = np.array([int(np.argmin(np.abs(ref_edges - x))) for x in times])
    if np.any(np.abs(ref_edges[index] - times) > 2e-9):
        spicerun.fail("a logged row has no reference edge within 2 ns")
    switch_rows = np.flatnonzero((log["we"] == 1) & (log["addr"] == CTRL)
                                 & (log["data"] == MODE_FALLBACK))
    if len(switch_rows) != 1:
        spicerun.fail(f"{len(switch_rows)} edges took the fallback write, one expected")
    row = switch_rows[0]
    marks = spicerun.crossings(t, mark, vdd / 2)
    if len(marks) != 1 or not 0 < marks[0] - times[row] < 3e-9:
        spicerun.fail("the switch marker does not follow the edge that took the fallback write")

    # Steady ring before the preset window opens, one edge ahead of the switch
    if index[row] < 1 or not ring_steady(dco_edges, ref_edges[index[row] - 1]):
        spicerun.fail("the ring does not run at its period before the edge ahead of the switch")
    return {"t": t, "i_vdd": i_vdd, "clk_i": spicerun.crossings(t, clk_i, vdd / 2),
            "ref": ref_edges, "dco": dco_edges, "log": log, "ref_index": index,
            "switch": int(index[row]), "switch_row": int(row)}


def ring_steady(dco_edges, first):
    """The ring's periods over the 5 ns before FIRST lie within RING_STEADY of its period after."""
    before = np.diff(dco_edges[(dco_edges > first - 5e-9) & (dco_edges <= first)])
    after = np.diff(dco_edges[(dco_edges > first) & (dco_edges <= first + T_REF)])
    if len(before) < 2 or len(after) < 2:
        return False
    return bool(np.max(np.abs(before / np.median(after) - 1)) <= RING_STEADY)


def cycle_figures(rec, cycles):
    """Per-cycle frequency from the switch, the settling time and the last-16 error."""
    s = rec["switch"]
    if s + cycles >= len(rec["ref"]):
        spicerun.fail(f"the run ends {len(rec['ref']) - 1 - s} reference cycles after the "
                      f"switch, {cycles} needed")
    edges = rec["ref"][s:s + cycles + 1]
    phase = dco_phase(rec["dco"])(edges)
    f = measure.cycle_frequency(edges, phase)
    out = {"f": f, "edges": edges, "phase": phase,
           "start_error_pct": 100 * (f[0] / F_TARGET - 1)}
    try:
        out["settle_cycles"] = measure.settling_cycles(f, F_TARGET)
    except measure.MeasureError:
        out["settle_cycles"] = float("inf")
    if cycles >= LAST:
        a, b = edges[cycles - LAST], edges[cycles]
        out["freq_error_pct"] = 100 * ((phase[cycles] - phase[cycles - LAST]) / (b - a) / F_TARGET - 1)
    return out


def average_power(t, i_vdd, vdd, a, b):
    """VDD times the average supply current over [a, b] (trapezoid on the simulator's points)."""
    if not t[0] <= a < b <= t[-1]:
        spicerun.fail("the power window lies outside the run")
    m = (t > a) & (t < b)
    tw = np.concatenate(([a], t[m], [b]))
    iw = np.interp(tw, t, i_vdd)
    return -vdd * float(np.sum(np.diff(tw) * (iw[1:] + iw[:-1]) / 2)) / (b - a)


def outputs_running(clk_i, dco_edges, a, b):
    """CLK_I runs at a quarter of the DCO over [a, b] (within one edge)."""
    n_out = np.count_nonzero((clk_i >= a) & (clk_i < b))
    n_dco = np.count_nonzero((dco_edges >= a) & (dco_edges < b))
    return abs(4 * n_out - n_dco) <= 4 and n_out > 0


def count_errors(rec, first=1):
    """Cycles whose decoded TDC count differs from the DCO's own edges by a step or more.

    The row logged at edge n holds the word the logic took at the falling edge
    before it, the sample of edge n - 1. Samples are taken from reference edge
    FIRST (counted from 0) on. dPhi of the TDC (eighths, mod 512)
    is set against 8 times the DCO phase between the same two edges; a fixed
    sampling delay cancels in the difference.
    """
    log, index = rec["log"], rec["ref_index"]
    valid = log["edge"] >= 1
    words = log["tdc_q"][valid]
    sample_index = index[valid] - 1
    ok = sample_index >= 0
    words, sample_index = words[ok], sample_index[ok]
    # From the edge ahead of the switch, where the preset code has settled
    ok = sample_index >= first
    words, sample_index = words[ok], sample_index[ok]
    if len(words) < 3:
        spicerun.fail("fewer than three TDC samples with the ring running")
    phi = np.array([decode(int(w))[2] for w in words])
    consecutive = np.diff(sample_index) == 1
    d_tdc = (np.diff(phi) % 512)[consecutive]
    phase = dco_phase(rec["dco"])(rec["ref"][sample_index])
    d_dco = (8 * np.diff(phase))[consecutive]
    diff = (d_tdc - d_dco + 256) % 512 - 256
    return int(np.count_nonzero(np.abs(diff) >= COUNT_SLACK)), diff


def wrong_sign(f, f_start, first=SIGN_FROM, last=PAIR_CYCLES):
    """Cycles first..last after the switch whose frequency has not moved toward the target.

    f[k - 1] is cycle k after the switch; f_start is the frequency at the
    preset code before any correction.
    """
    toward = np.sign(F_TARGET - f_start)
    if toward == 0:
        spicerun.fail("the run started exactly on target: no correction to judge")
    moved = (np.asarray(f[first - 1:last]) - f_start) * toward
    if len(moved) != last - first + 1:
        spicerun.fail(f"cycles {first}..{last} after the switch are not all in the run")
    return int(np.count_nonzero(moved <= 0))


# Figures of a run

def keep(folder, name):
    """Keep a run's written vectors and log under the run's name."""
    for stem in ("loop_wave.txt", "loop_edges.txt", "loop_writes.txt"):
        path = folder / stem
        if path.exists():
            path.replace(folder / f"{name}_{stem}")


def settling_figures(folder, vdd, power=True):
    """Figures of a 48-cycle run: error, settling, checks, and the power of its last 16 cycles."""
    rec = run_record(folder, vdd)
    out = cycle_figures(rec, LOOP_CYCLES)
    out["count_errors"], _ = count_errors(rec, rec["switch"] - 1)
    out["wrong_sign"] = wrong_sign(out["f"], preset_frequency(rec))
    a, b = rec["ref"][rec["switch"] + LOOP_CYCLES - LAST], rec["ref"][rec["switch"] + LOOP_CYCLES]
    if not outputs_running(rec["clk_i"], rec["dco"], a, b):
        spicerun.fail("CLK_I does not run at a quarter of the DCO over the last 16 cycles")
    if power:
        out["power_mw"] = 1e3 * average_power(rec["t"], rec["i_vdd"], vdd, a, b)
        out["power_dco_hz"] = F_TARGET * (1 + out["freq_error_pct"] / 100)
    return out


def pair_figures(folder, vdd):
    """Figures of the ten transistor cycles: counts, correction, start, power."""
    rec = run_record(folder, vdd)
    out = cycle_figures(rec, PAIR_CYCLES)
    out["count_errors"], diff = count_errors(rec, rec["switch"] - 1)
    say("TDC count less DCO edges, eighths: " + " ".join(f"{d:.2f}" for d in diff))
    f_start = preset_frequency(rec)
    out["start_error_pct"] = 100 * (f_start / F_TARGET - 1)
    out["wrong_sign"] = wrong_sign(out["f"], f_start)
    s = rec["switch"]
    a, b = rec["ref"][s], rec["ref"][s + PAIR_CYCLES]
    if not outputs_running(rec["clk_i"], rec["dco"], a, b):
        spicerun.fail("CLK_I does not run at a quarter of the DCO over the ten cycles")
    out["power_mw"] = 1e3 * average_power(rec["t"], rec["i_vdd"], vdd, a, b)
    phase = dco_phase(rec["dco"])(np.array([a, b]))
    out["power_dco_hz"] = (phase[1] - phase[0]) / (b - a)
    out["f_start_hz"] = f_start
    out["tdc_phase"], out["tdc_phase_spread"] = tdc_phase(rec, s - 1)
    return out


def tdc_phase(rec, edge):
    """Fraction of an eighth that the TDC's phase holds at reference edge EDGE, and its spread.

    The TDC samples the ring a fixed delay after ref_clk, so its word reads
    floor(8 (phase + delay)) up to a whole count. The fraction x at which
    floor(8 phase + x) keeps one fixed distance to every decoded word, from
    EDGE on, gives that delay to within the spread of x, which is about an
    eighth over the number of words. A word off by a count (count_errors)
    is outvoted by the others.
    """
    log, index = rec["log"], rec["ref_index"]
    valid = log["edge"] >= 1
    words, sample_index = log["tdc_q"][valid], index[valid] - 1
    keep = sample_index >= edge
    words, sample_index = words[keep], sample_index[keep]
    if len(words) < 3 or edge not in sample_index:
        spicerun.fail(f"fewer than three TDC samples from reference edge {edge}")
    eighths = 8 * dco_phase(rec["dco"])(rec["ref"][sample_index])
    phi = np.array([decode(int(w))[2] for w in words])

    # Agreement of every word with each trial fraction
    trial = (np.arange(PHASE_STEPS) + 0.5) / PHASE_STEPS
    distance = (phi[None, :] - np.floor(eighths[None, :] + trial[:, None])) % 512
    agree = np.array([np.max(np.bincount(row.astype(int), minlength=512)) for row in distance])
    best = np.flatnonzero(agree == agree.max())
    say(f"TDC phase: {agree.max()} of {len(words)} words agree on one sampling delay")

    # Middle of the agreeing fractions, which may wrap past 1
    turn = np.exp(2j * np.pi * trial[best])
    middle = np.angle(np.mean(turn)) / (2 * np.pi) % 1.0
    spread = len(best) / PHASE_STEPS
    fraction = (eighths[list(sample_index).index(edge)] + middle) % 1.0
    return float(fraction), float(spread)


def preset_frequency(rec):
    """DCO frequency at the preset code: from the edge before the switch to the first correction."""
    log, index = rec["log"], rec["ref_index"]
    switch = log["edge"][rec["switch_row"]]
    first = index[log["edge"] == switch - 1]
    last = index[log["edge"] == switch + 2]
    if switch < 2 or len(first) != 1 or len(last) != 1:
        spicerun.fail(f"the run has no edges {switch - 1} and {switch + 2} around its switch")
    a, b = rec["ref"][first[0]], rec["ref"][last[0]]
    phase = dco_phase(rec["dco"])(np.array([a, b]))
    return (phase[1] - phase[0]) / (b - a)


# Model comparison

def write_fit(path, corner, vdd, temp, dco, made_by):
    """A model fit of this corner from the loop bench's own DCO measurement.

    Only the measured band is fitted in its fine code, which is linear in the
    measured LSB: the bit worths are binary and the offsets at the carry codes
    2^k - 1 are c LSB in every row, so carries add no step of their own. The
    other bands hold the five-band ranking. The supply sensitivity is not
    measured here and is set to 0, because the closed-loop runs hold the
    supply constant.
    """
    lsb, band = dco["lsb_hz"], dco["band"]
    f0 = [f - 512 * lsb for f in dco["f_band_hz"]]
    f0[band] = dco["f_at_c"] - dco["c"] * lsb
    if min(f0) <= 0:
        spicerun.fail("the fitted band table has a band at or below 0 Hz")
    bit_bands = [0, 8, 15, 23, 31]
    carry_codes = [(1 << k) - 1 for k in range(2, 10)]
    fit = {"corner": corner, "vdd": vdd, "temp": temp, "made_by": made_by,
           "f_fine0_hz": f0, "f_fine1023_hz": [f + 1023 * lsb for f in f0],
           "bit_bands": bit_bands, "bit_hz": [[lsb * 2 ** k for k in range(10)] for _ in bit_bands],
           "carry_codes": carry_codes, "carry_hz": [[lsb * c for c in carry_codes] for _ in bit_bands],
           "supply_dv": -0.09, "supply_codes": [[band, dco["c"]]], "supply_dt_frac": [0.0],
           "ref_hz": F_REF, "tdc_settle_ps": 500.0, "codereg_skew_ps": 0.0,
           "carry_ps_per_ps": 0.0}
    Path(path).write_text(json.dumps(fit, indent=1) + "\n")
    return fit


def model_settling(fit_path, band, fine, gain_word, out, cycles=LOOP_CYCLES, phase=None):
    """The model started at (band, fine) with GAIN_FAST = gain_word, CYCLES cycles from the switch.

    PHASE, if given, is the fraction of an eighth that the model's TDC reads
    at the edge before the switch (tdc_phase of a transistor run). A run that
    has not settled to 0.5 % by its end has an infinite settling time.
    """
    from model.fit import FitError
    from model.settle import settle
    try:
        result = settle(fit_path, N_TARGET, gain_word, band=band, fine=fine,
                        cycles=cycles, out=out, phase=phase)
    except (FitError, RuntimeError, OSError, ValueError) as error:
        spicerun.fail(f"model settling run: {error}")
    if result["settle_cycles"] is None:
        result["settle_cycles"] = float("inf")
    if len(result.get("f_hz", [])) != cycles:
        spicerun.fail(f"the model's run gave no frequency for each of its {cycles} cycles")
    return result


def mismatch_pct(model_cycles, run_cycles):
    """|model - run| / run of two settling times, in %."""
    if not (np.isfinite(run_cycles) and run_cycles > 0 and np.isfinite(model_cycles)):
        spicerun.fail(f"settling times {model_cycles} (model) and {run_cycles} (run) "
                      f"cannot be compared")
    return 100 * abs(model_cycles - run_cycles) / run_cycles


def response_mismatch(f_run, f_model, f_start, f_target=F_TARGET):
    """Largest and rms difference of two responses over their cycles, in % of the start offset.

    f_run[n - 1] and f_model[n - 1] are the frequencies of cycle n after the
    switch, both started at f_start, so 100 % is a difference as large as the
    whole offset |f_start - f_target|.
    """
    try:
        run = np.asarray(f_run, dtype=float)
        model = np.asarray(f_model, dtype=float)
        offset = abs(float(f_start) - float(f_target))
    except (TypeError, ValueError):
        spicerun.fail("response mismatch: the responses or the start are not numbers")
    if run.ndim != 1 or run.size == 0 or run.shape != model.shape:
        spicerun.fail(f"response mismatch: {run.size} cycles of the run against "
                      f"{model.size} of the model")
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model)) and np.isfinite(offset)):
        spicerun.fail("response mismatch: a cycle or the start has no finite frequency")
    if offset < 1e-4 * f_target:
        spicerun.fail(f"response mismatch: the run starts {100 * offset / f_target:.4f} % from "
                      f"target, too near to scale a mismatch by")
    difference = np.abs(run - model) / offset
    return 100 * float(np.max(difference)), 100 * float(np.sqrt(np.mean(difference ** 2)))
