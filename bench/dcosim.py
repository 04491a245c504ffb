"""DCO deck parts shared by the blocks and supply_track benches."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402

PORTS = (["en"] + [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(10)]
         + [f"ph{k}" for k in range(8)] + ["vdd", "0"])

# Tap loads in the top: a TSPC sampler and the predivider input (or its dummy)
# on every phase, the quadrature divider's clock input on ph0 as well.
TAP_LOAD_FF = 5.1
PH0_EXTRA_FF = 5.6

# Code bits come from the code register's flops: 50 ps edges behind 4 kOhm,
# about the output resistance of a unit inverter (0.42 um nfet at 1.8 V).
CODE_EDGE = 50e-12
CODE_RSRC = "4k"

# Maximum time step T/50 of the fastest code in a run. Against T/100 it moves
# the fine steps by up to 0.23 LSB (0.03 LSB on average) and the frequencies by
# 0.2 to 0.6 %, both downwards, at tt; T/35 put 0.9 LSB between two
# measurements of one code. CI runs T/50, and make dco-fine runs the blocks
# bench's sweeps at T/100 (doc/convergence.md, The sweeps at T/100).
STEPS_PER_CYCLE = 50
RELTOL = 1e-4
SUPPLY_RAMP = 0.5e-9    # supply steps between segments


def guess(code, vdd=None):
    """A frequency below the DCO's at every corner, to size windows before any measurement."""
    band, fine = code
    return 90e6 + 15.5e6 * band + 0.06e6 * fine


def dut_lines():
    """The DCO with its tap loads; its supply is the node vdd."""
    lines = ["Xdco " + " ".join(PORTS) + " dco"]
    for k in range(8):
        load = TAP_LOAD_FF + (PH0_EXTRA_FF if k == 0 else 0.0)
        lines.append(f"Cph{k} ph{k} 0 {load:g}f")
    return lines


def _pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def _code_points(segments, vdd, pick, k):
    level = lambda seg: vdd * ((seg["code"][pick] >> k) & 1)
    points = [(0.0, level(segments[0]))]
    for seg in segments[1:]:
        old, new = points[-1][1], level(seg)
        if new != old:
            points += [(seg["t0"], old), (seg["t0"] + CODE_EDGE, new)]
    return points + [(segments[-1]["end"] + 1e-9, points[-1][1])]


def _supply_points(segments):
    points = [(0.0, segments[0]["vdd"])]
    for seg in segments[1:]:
        old, new = points[-1][1], seg["vdd"]
        if new != old:
            points += [(seg["t0"], old), (seg["t0"] + SUPPLY_RAMP, new)]
    return points + [(segments[-1]["end"] + 1e-9, points[-1][1])]


def _sources(segments, vdd):
    """{source name: PWL points} for the code bits and the supply."""
    out = {f"V{name}{k}": _code_points(segments, vdd, pick, k)
           for name, width, pick in (("band", 5, 0), ("fine", 10, 1)) for k in range(width)}
    out["Vdd"] = _supply_points(segments)
    return out


def crossings(t, v, level, rising):
    """Crossing times of LEVEL, each from the cubic through the four samples around it.

    A cubic leaves about half the period scatter of a straight line between
    two samples at 50 samples a cycle (0.06 against 0.11 LSB a code, 3 cycles).
    """
    s = np.sign(v - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    idx = idx[(idx >= 1) & (idx + 2 < len(t))]
    out = np.empty(len(idx))
    for j, i in enumerate(idx):
        tt, vv = t[i - 1:i + 3] - t[i], v[i - 1:i + 3] - level
        c = np.polyfit(tt, vv, 3)
        dc = np.polyder(c)
        x = -vv[1] * tt[2] / (vv[2] - vv[1])
        for _ in range(8):
            x -= np.polyval(c, x) / np.polyval(dc, x)
        out[j] = t[i] + min(max(x, 0.0), tt[2])
    return out


def period(t, phases, level, t0, t1, cycles):
    """Common period of every phase's rising and falling edges in [t0, t1].

    Each edge stream (rising and falling, taps and ring nodes) is indexed by cycle and one slope is fitted to
    all of them (each with its own offset), so the step-grid error of single
    crossings averages out. Returns (period, cycles used).
    """
    sxy = sxx = 0.0
    used = None
    m = (t >= t0 - 1e-9) & (t <= t1 + 1e-9)
    t, phases = t[m], [v[m] for v in phases]
    for v in phases:
        for rising in (True, False):
            x = crossings(t, v, level, rising)
            x = x[(x >= t0) & (x <= t1)][:cycles + 1]
            if len(x) < cycles + 1:
                return None, 0 if len(x) < 2 else len(x) - 1
            d = np.diff(x)
            if d.max() > 1.25 * d.min():
                sr.fail(f"uneven cycles between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns "
                        f"({d.min() * 1e12:.1f} to {d.max() * 1e12:.1f} ps): the ring is not in "
                        "a steady mode there")
            n = np.arange(len(x)) - (len(x) - 1) / 2
            sxy += float(np.sum(n * (x - x.mean())))
            sxx += float(np.sum(n * n))
            used = len(x) - 1
    return sxy / sxx, used


def window_period(t, phases, level, t0, t1, cycles):
    """Period over CYCLES whole cycles in [t0, t1], or over those there are.

    A code that runs well below its estimate (a faulty bank, say) leaves fewer
    cycles in its window than planned; at least half of them, and two, are
    measured as they are. Returns (period or None, cycles used, planned cycles met).
    """
    p, used = period(t, phases, level, t0, t1, cycles)
    if p is None and used >= max(2, cycles // 2):
        p, used = period(t, phases, level, t0, t1, used)
        return p, used, False
    return p, used, p is not None


def plan(codes, f_est, settle_cycles, meas_cycles, settle_ns, vdd_of=None, first_extra_ns=0.0,
         t_first=0.5e-9):
    """Segments for CODES: start time, code, supply, settle and measure windows."""
    segments, t = [], t_first
    for j, code in enumerate(codes):
        vdd = vdd_of(j) if vdd_of else None
        period_est = 1.0 / f_est(code, vdd)
        settle = max(settle_cycles * period_est, settle_ns) + (first_extra_ns if j == 0 else 0.0)
        dur = settle + (meas_cycles + 1.1) * period_est * 1.05
        segments.append({"t0": t, "code": code, "vdd": vdd, "settle": settle, "end": t + dur,
                         "f_est": 1.0 / period_est})
        t += dur
    return segments


def run(name, segments, meas_cycles, vdd, steps_per_cycle=STEPS_PER_CYCLE, reltol=RELTOL, minutes=12):
    """One transient over SEGMENTS; adds f (Hz) and idd (A, over whole cycles) to each."""
    run_sweeps(name, [(name, segments, meas_cycles, steps_per_cycle)], vdd, reltol, minutes)
    return segments


def run_sweeps(name, sweeps, vdd, reltol=RELTOL, minutes=20):
    """Several transients in one ngspice run, each SWEEP = (tag, segments, cycles, steps).

    The netlist is expanded once (about 10 s for the DCO); each later sweep
    alters the PWL sources and runs its own transient with its own time step.
    """
    t_en = 0.2e-9
    runs = []
    for tag, segments, cycles, steps in sweeps:
        for seg in segments:
            seg["vdd"] = vdd if seg["vdd"] is None else seg["vdd"]
        t_end = segments[-1]["end"] + 0.2e-9
        tmax = 1.0 / max(seg["f_est"] for seg in segments) / steps
        runs.append((tag, segments, cycles, tmax, t_end, _sources(segments, vdd)))
    deck = sr.deck_head(f"{name}: {len(sweeps)} transients")
    lines = dut_lines()
    for src, points in runs[0][5].items():
        node = src[1:]
        if src == "Vdd":
            lines.append(f"Vdd vdd 0 PWL({_pwl(points)})")
        else:
            lines += [f"{src} {node}_s 0 PWL({_pwl(points)})", f"R{node} {node}_s {node} {CODE_RSRC}"]
    lines += [f"Ven en_s 0 PWL(0 0 {t_en:.4e} 0 {t_en + CODE_EDGE:.4e} {vdd})", f"Ren en_s en {CODE_RSRC}"]
    ring = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
    vectors = " ".join([f"v(ph{k})" for k in range(8)] + [f"v(xdco.{n})" for n in ring]) + " i(Vdd)"
    lines += [f".options method=trap reltol={reltol:g} abstol=1e-13 vntol=1e-7 chgtol=1e-13 klu",
              ".control", "set num_threads=1", f"save {vectors}"]
    for j, (tag, segments, cycles, tmax, t_end, sources) in enumerate(runs):
        if j:
            lines += [f"alter @{src.lower()}[pwl] = [ {_pwl(points)} ]" for src, points in sources.items()]
        lines += [f"tran {tmax:.4e} {t_end:.6e} 0 {tmax:.4e}", f"wrdata {tag}.dat {vectors}", "destroy all"]
    lines.append(".endc")
    sr.run(name, deck + "\n".join(lines) + "\n", minutes=minutes)

    for tag, segments, cycles, *_ in runs:
        t, vecs = sr.read_wrdata(Path(sr.env("DIR")) / f"{tag}.dat", 17)
        phases, nodes, idd = vecs[:8], vecs[8:16], vecs[16]
        for seg in segments:
            t0, t1 = seg["t0"] + seg["settle"], seg["end"]
            p, used, planned = window_period(t, phases + nodes, seg["vdd"] / 2, t0, t1, cycles)
            if p is not None and not planned:
                print(f"{tag}: band {seg['code'][0]} fine {seg['code'][1]} gave {used} whole cycles "
                      f"in its window, {cycles} planned; measured over {used}", file=sys.stderr)
            if p is None:
                sr.fail(f"{tag}: band {seg['code'][0]} fine {seg['code'][1]} gave {used} whole cycles "
                        f"in its window, {cycles} expected (ring stopped or far off its estimate)")
            rises = sr.crossings(t, phases[0], seg["vdd"] / 2, True)
            rises = rises[(rises >= t0) & (rises <= t1)][:cycles + 1]
            m = (t >= rises[0]) & (t <= rises[-1])
            seg["f"] = 1.0 / p
            seg["idd"] = -np.trapezoid(idd[m], t[m]) / (rises[-1] - rises[0])

            # tap spacing: ph[k] rises k*T/8 after ph0
            offsets = []
            for k in range(1, 8):
                rk = sr.crossings(t, phases[k], seg["vdd"] / 2, True)
                after = [rk[rk > r][0] - r for r in rises[:-1] if np.any(rk > r)]
                offsets.append((np.mean(after) % p) / (p / 8) - k)
            seg["tap_error"] = float(np.max(np.abs(offsets)))
