"""The closed-loop run of troughtrack, shared by bench/loop.py (transistors,
under signoff) and bench/behav.py (behavioural or partly swapped, by hand).

architecture.md, "Closed-loop run": manual mode at the band and fine code
giving 2 % below the target, outputs running, then fallback mode with gb = 0
(the 1 MHz gear) for 48 reference cycles; error from the DCO edges, not the
TDC; power over the last 16 cycles.

Steps, one function each:
  dco_measure    DCO alone, codes stepped by PWL: band, fine code f_start,
                 fine LSB over +-64 codes, so K = 8 LSB / f_ref (eighths a code)
  gains          Ki = g / K with g = 0.125 (1 MHz at D = 2), Kp as the logic asks
  compile_logic  iverilog of the RTL and the d_cosim wrapper with this run's -D
  closed_loop    the whole deck, one long transient
  analyse        figures from the ph0 edges between reference edges

Every deck runs through `run(name, deck)`, which is spicerun.run: ngspice in
the run folder, output in NAME.log, any error or failed measure ends the bench.
"""
import subprocess
from pathlib import Path

import numpy as np

import spicerun

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

F_REF = 40e6             # reference, Hz (the deck's PULSE period is 25 ns)
T_REF = 1 / F_REF
N_TARGET = 16.0          # DCO cycles a reference cycle: 640 MHz, CLK_I at 160 MHz
F_TARGET = N_TARGET * F_REF
F_START = 0.98 * F_TARGET  # the run starts 2 % below target: 627.2 MHz
# The same code runs the ring faster in the whole deck than in the DCO deck that
# finds it: the other blocks' edges cut the time step below 50 ps there (a tenth
# of the steps at 22-25 ps at ff_cold). Aimed at 627.2 MHz, the loop runs of
# 2026-12-20 started at -1.73 % (tt) and -1.56 % (ff_cold); aimed this much
# lower, at -2.47 % (tt), -2.30 % (ss_hot), -2.29 % (ff_cold): the code found
# here scatters by 0.2-0.4 % with the alignment of the 50 ps steps to the
# ring's edges (docs/failures.md, "Closed loop"). start_error_pct prints where
# each run did start, from its own edges.
DECK_BIAS = 0.0035
G_FAST = 0.125           # loop gain of the 1 MHz gear with D = 2 (architecture.md, "Loop (R3)")
KP_FAST = 0.0            # no proportional path: sound with D = 2, g = 0.125 (architecture.md)
LOOP_START = 8           # the loop takes over at this reference edge (from t = 0) or
MANUAL_MIN = 5           # this many edges after por release, whichever is later: 2 for
                         # the logic's reset synchroniser, then 3 at the manual code
LATE_MAX = 16            # tstop lets the switch come up to this many edges after
                         # LOOP_START (por release up to ~500 ns); the deck stops itself
                         # at loop_done, so the bound costs nothing
LOOP_CYCLES = 48         # reference cycles of the closed-loop run
LAST = 16                # cycles averaged for the frequency error
SETTLE_BAND = 0.5        # % band whose last crossing is the settling time
REF_DELAY = 10e-9        # VREF's first rising edge begins here
REF_EDGE = 2e-9          # ... and takes this long

# Step limits. The simulated ring's frequency depends on the time step (at tt,
# -0.5 % from 25 ps to 50 ps), so the code found 2 % below target must be
# found at the step the whole deck runs at. With the decks' chgtol both run
# mostly at their 50 ps limit; the whole deck still cuts a tenth of its steps
# to 22-25 ps at the other blocks' edges (DECK_BIAS above). (Before it, the whole deck's other
# blocks cut its steps, and the DCO deck needed 45 ps to match: docs/failures.md,
# section "Closed loop".) The loop's error is measured on the same simulated
# edges that the
# loop locks, so it does not rest on that bias. 50 ps is 31 points a cycle at
# 640 MHz.
TMAX_DCO = 50e-12
TMAX_LOOP = 50e-12

CODE_BITS = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(10)]


def fill(template, **values):
    """Fill @NAME@ placeholders of a deck template; an unfilled one is an error."""
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in "".join(line.split("$")[0] for line in text.splitlines() if not line.startswith("*")):
        spicerun.fail(f"{template}: a placeholder was left unfilled")
    return text


# ---- DCO measurement ---------------------------------------------------------

def code_sources(steps, t0, dwell, vdd, edge=50e-12):
    """PWL voltage sources for the 15 code bits: step i holds (band, fine) from t0 + i*dwell."""
    lines = []
    for name in CODE_BITS:
        bit = int(name[-1])
        points = ["0 0"]
        level_prev = 0.0
        for i, (band, fine) in enumerate(steps):
            word = band if name.startswith("band") else fine
            level = vdd if (word >> bit) & 1 else 0.0
            t = t0 + i * dwell
            if level != level_prev:
                points.append(f"{t:.6e} {level_prev:g} {t + edge:.6e} {level:g}")
                level_prev = level
        lines.append(f"V{name} {name} 0 PWL({' '.join(points)})")
    return "\n".join(lines)


def dco_frequencies(run, includes, vdd, steps, dwell, settle, name, tmax, rank_only=False):
    """One long transient of the DCO through STEPS; the frequency at each, Hz.

    A code with fewer than two ph0 edges in its window fails the bench, except
    in a ranking sweep (RANK_ONLY), where it is a band too slow to matter
    (under 2 / window) and gets NaN; whether the ring starts at every band is
    dco_tune's row, and the chosen band is measured again with longer dwells.
    """
    t0 = 5e-9
    tstop = t0 + len(steps) * dwell
    deck = fill("dco_steps.sp", TITLE=name, INCLUDES=includes, OPTIONS="", VDD=vdd,
                DWELL=f"{dwell * 1e9:g} ns", SETTLE=f"{settle * 1e9:g} ns",
                CODE_SOURCES=code_sources(steps, t0, dwell, vdd),
                TSTEP=f"{tmax:.3g}", TSTOP=f"{tstop:.6e}", TMAX=f"{tmax:.3g}")
    run(name, deck)
    t, (ph0,) = spicerun.read_wrdata(Path(spicerun.env("DIR")) / "dco_wave.txt", 1)
    edges = spicerun.crossings(t, ph0, vdd / 2)
    freqs = []
    for i, code in enumerate(steps):
        lo, hi = t0 + i * dwell + settle, t0 + (i + 1) * dwell
        e = edges[(edges >= lo) & (edges < hi)]
        if len(e) >= 2:
            freqs.append((len(e) - 1) / (e[-1] - e[0]))
        elif rank_only:
            freqs.append(np.nan)
        else:
            spicerun.fail(f"{name}: band {code[0]} fine {code[1]} gave {len(e)} ph0 edges in "
                          f"{(hi - lo) * 1e9:.1f} ns: the ring does not run")
    return np.array(freqs)


def dco_measure(run, includes, vdd, tmax, bias=DECK_BIAS):
    """Band and fine code for F_AIM = F_START (1 - bias), aimed so that the whole
    transistor deck starts near F_START (it lands 0.3-0.5 % beyond it in the
    runs of 2026-12-20; each run prints where it started), and the fine LSB
    there (Hz a code). The behavioural deck has no such bias (bench/behav.py
    passes 0).

    1. every band at fine 512 (8 ns each: ranking needs no more): the band whose mid code is nearest 640 MHz has
       its 640 MHz code nearest mid-range (preferred: headroom both ways);
    2. that band at fine 256..768 in steps of 64: the code for F_AIM by
       linear interpolation;
    3. that code and +-64 codes: LSB = (f(c+64) - f(c-64)) / 128, and the code
       corrected by the measured error at c.
    """
    F_AIM = F_START * (1 - bias)
    mid = 512
    bands = [(b, mid) for b in range(32)]
    f_bands = dco_frequencies(run, includes, vdd, bands, 8e-9, 2e-9, "dco_bands", tmax,
                              rank_only=True)
    if np.all(np.isnan(f_bands)):
        spicerun.fail("dco_bands: no band ran at two edges in 6 ns")
    band = int(np.nanargmin(np.abs(f_bands - F_TARGET)))

    codes = list(range(256, 769, 64))
    f_codes = dco_frequencies(run, includes, vdd, [(band, c) for c in codes], 12e-9, 3e-9,
                              "dco_fine", tmax)
    if np.any(np.diff(f_codes) <= 0):
        spicerun.fail(f"dco_fine: band {band} is not monotonic in the fine code: "
                      + ", ".join(f"{c}:{f / 1e6:.2f}" for c, f in zip(codes, f_codes)))
    c_est = float(np.interp(F_AIM, f_codes, codes, left=np.nan, right=np.nan))
    if not np.isfinite(c_est):
        spicerun.fail(f"dco_fine: {F_AIM / 1e6:.1f} MHz is outside band {band}'s fine codes "
                      f"256..768 ({f_codes[0] / 1e6:.1f}..{f_codes[-1] / 1e6:.1f} MHz)")
    c = int(round(c_est))
    f3 = dco_frequencies(run, includes, vdd, [(band, c - 64), (band, c), (band, c + 64)],
                         25e-9, 5e-9, "dco_lsb", tmax)
    lsb = (f3[2] - f3[0]) / 128
    if lsb <= 0:
        spicerun.fail(f"dco_lsb: fine LSB {lsb:.4g} Hz at band {band} code {c} is not positive")
    fine = int(round(c + (F_AIM - f3[1]) / lsb))
    if not 64 <= fine <= 1023 - 64:
        spicerun.fail(f"dco_lsb: the start code {fine} is not well inside the fine range")
    return {"band": band, "fine": fine, "lsb_hz": lsb, "f_band_mid": f_bands[band],
            "f_at_c": f3[1], "c": c, "f_start_est": f3[1] + (fine - c) * lsb}


def gains(lsb_hz):
    """K = 8 LSB / f_ref eighths a code; Ki = g / K and Kp in the logic's 4.8 format."""
    k = 8 * lsb_hz / F_REF
    ki = G_FAST / k
    ki_code = int(round(ki * 256))
    if not 1 <= ki_code <= 4095:
        spicerun.fail(f"Ki = {ki:.4g} does not fit the logic's 4.8 format (K = {k:.4g})")
    return {"k": k, "ki": ki_code / 256, "ki_code": ki_code, "kp": KP_FAST,
            "kp_code": int(round(KP_FAST * 256))}


# ---- The logic in d_cosim ----------------------------------------------------

def compile_logic(folder, band, fine, ki_code, kp_code, rtl=None):
    """iverilog the logic and the wrapper into FOLDER/logic.vvp with this run's settings.

    RTL: the files of rtl/ (default) or the given list. The wrapper comes first:
    its `timescale (1 ps, which d_cosim's Icarus shim reads as its tick) then
    holds for the logic's files, which name none.
    """
    files = [Path(f) for f in rtl] if rtl else sorted((ROOT / "rtl").glob("*.sv"))
    if not any(f.name == "troughtrack_logic.sv" for f in files) and not rtl:
        spicerun.fail(f"{ROOT / 'rtl' / 'troughtrack_logic.sv'} is missing: the loop has no logic to run")
    for f in files:
        if not f.exists():
            spicerun.fail(f"{f} is missing")
    defines = {"LOOP_BAND": band, "LOOP_FINE": fine, "LOOP_KI": ki_code, "LOOP_KP": kp_code,
               "LOOP_KI_SLOW": 0, "LOOP_KP_SLOW": 0,
               "LOOP_TARGET": int(round(N_TARGET * 64)),   # TARGET is 5.6: 16.0 -> 1024
               "LOOP_START": LOOP_START, "LOOP_MANUAL_MIN": MANUAL_MIN,
               "LOOP_CYCLES": LOOP_CYCLES}
    cmd = ["iverilog", "-g2012", "-o", "logic.vvp", "-s", "cosim_top"]
    cmd += [f"-D{k}={v}" for k, v in defines.items()]
    cmd += [str(HERE / "cosim_top.sv")] + [str(f) for f in files]
    log = Path(folder) / "iverilog.log"
    done = subprocess.run(cmd, cwd=folder, stdout=open(log, "w"), stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (Path(folder) / "logic.vvp").exists():
        spicerun.fail(f"iverilog failed ({done.returncode}); see {log}")
    return defines


# ---- The closed loop ---------------------------------------------------------

def ref_edge_time(n):
    """Mid-rise time of VREF's n-th rising edge (n = 1 is the first)."""
    return REF_DELAY + REF_EDGE / 2 + (n - 1) * T_REF


def closed_loop(run, includes, vdd, tmax, name="loop", options=""):
    """Run the whole deck until two reference cycles past the end of the loop run."""
    tstop = ref_edge_time(LOOP_START + LATE_MAX + LOOP_CYCLES) + 2e-9
    deck = fill("closed_loop.sp", TITLE=name, INCLUDES=includes, OPTIONS=options, VDD=vdd,
                VHALF=f"{vdd / 2:g}", TSTEP=f"{tmax:.3g}", TSTOP=f"{tstop:.6e}", TMAX=f"{tmax:.3g}")
    return run(name, deck)


def analyse(folder, vdd):
    """Figures of the closed-loop run from loop_wave.txt and loop_codes.txt in FOLDER."""
    folder = Path(folder)
    t, (ref, loop_on, ph0, i_vdd) = spicerun.read_wrdata(folder / "loop_wave.txt", 4)
    r = spicerun.crossings(t, ref, vdd / 2)
    on = spicerun.crossings(t, loop_on, vdd / 2)
    if len(on) == 0:
        spicerun.fail("the loop never took over: no switch marker (loop_on) in the run")
    before = np.nonzero(r < on[0])[0]
    if len(before) == 0:
        spicerun.fail("switch marker before the first reference edge")
    s = before[-1]
    if on[0] - r[s] > 5e-9:
        spicerun.fail(f"switch marker {on[0] - r[s]:.3g} s after its reference edge")
    if s + LOOP_CYCLES >= len(r):
        spicerun.fail(f"the run ends {len(r) - 1 - s} reference cycles after the switch "
                      f"(needs {LOOP_CYCLES}): the window is not covered")
    e = spicerun.crossings(t, ph0, vdd / 2)
    if len(e) < 2 or e[0] > r[s] or e[-1] < r[s + LOOP_CYCLES]:
        spicerun.fail("the ph0 edges do not cover the loop run")

    def phase(x):
        """DCO phase in cycles at times X, interpolated between ph0 rises."""
        i = np.searchsorted(e, x, side="right") - 1
        return i + (x - e[i]) / (e[i + 1] - e[i])

    edges = r[s:s + LOOP_CYCLES + 1]
    cycles = np.diff(phase(edges))
    f_cycle = cycles / np.diff(edges)
    err_cycle = (f_cycle / F_TARGET - 1) * 100
    a, b = edges[LOOP_CYCLES - LAST], edges[LOOP_CYCLES]
    f_avg = (phase(b) - phase(a)) / (b - a)
    freq_error = (f_avg / F_TARGET - 1) * 100

    # Settling: last crossing of +-0.5 % by the one-cycle error, cycle k ending
    # k reference cycles after the switch; interpolated between k and k + 1.
    out = np.nonzero(np.abs(err_cycle) > SETTLE_BAND)[0]
    if len(out) == 0:
        settle = 0.0
    elif out[-1] == LOOP_CYCLES - 1:
        settle = float("inf")
    else:
        k = out[-1]
        x0, x1 = abs(err_cycle[k]), abs(err_cycle[k + 1])
        settle = (k + 1) + (x0 - SETTLE_BAND) / (x0 - x1)

    # Power: supply current averaged (trapezoid on the simulator's own points).
    m = (t >= a) & (t <= b)
    tw = np.concatenate(([a], t[m], [b]))
    iw = np.interp(tw, t, i_vdd)
    power = -vdd * float(np.sum(np.diff(tw) * (iw[1:] + iw[:-1]) / 2)) / (b - a)

    codes = read_codes(folder / "loop_codes.txt", edges)
    return {"freq_error_pct": freq_error, "power_mw": power * 1e3,
            "settle_cycles": settle, "start_error_pct": err_cycle[0],
            "fine_mean_last16": codes["fine_mean"], "err_cycle": err_cycle,
            "band_run": codes["band"], "sat_cycles": codes["sat"], "t_switch": r[s]}


def read_codes(path, edges):
    """The codes the logic held in the last 16 cycles: rows logged at their closing edges."""
    path = Path(path)
    if not path.exists():
        spicerun.fail(f"{path} was not written by the logic wrapper")
    # Rows before the logic's reset hold x: they are before the run and skipped.
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 6:
            spicerun.fail(f"{path}: a row of {len(fields)} fields, 6 expected: {line!r}")
        if all(f.lstrip("-").isdigit() for f in fields):
            rows.append([float(f) for f in fields])
    if not rows:
        spicerun.fail(f"{path}: the logic never held a defined code")
    rows = np.array(rows)
    t = rows[:, 0] * 1e-12
    window = []
    for x in edges[LOOP_CYCLES - LAST + 1:]:
        j = np.argmin(np.abs(t - x))
        if abs(t[j] - x) > 2e-9:
            spicerun.fail(f"{path}: no logged row at the reference edge at {x:.4e} s")
        window.append(rows[j])
    window = np.array(window)
    if len(set(window[:, 3])) != 1:
        spicerun.fail("the band changed inside the last 16 cycles of fallback mode")
    return {"fine_mean": float(window[:, 4].mean()), "band": int(window[0, 3]),
            "sat": int(window[:, 5].sum())}


def print_figures(dco, gain, fig):
    """The bench's figures, name = value, in the order signoff and review read them."""
    spicerun.figure("freq_error_pct", fig["freq_error_pct"], "{:.4f}")
    spicerun.figure("power_mw", fig["power_mw"], "{:.4f}")
    spicerun.figure("band", dco["band"], "{:d}")
    spicerun.figure("fine_manual", dco["fine"], "{:d}")
    spicerun.figure("ki_fast", gain["ki"], "{:.6g}")
    spicerun.figure("kp_fast", gain["kp"], "{:.6g}")
    spicerun.figure("lsb_mhz", dco["lsb_hz"] / 1e6, "{:.5f}")
    settle = fig["settle_cycles"]
    # Never settled inside the run is a figure too: the whole run's length.
    spicerun.figure("settle_cycles", settle if np.isfinite(settle) else float(LOOP_CYCLES), "{:.3f}")
    spicerun.figure("fine_mean_last16", fig["fine_mean_last16"], "{:.3f}")
    spicerun.figure("start_error_pct", fig["start_error_pct"], "{:.4f}")
