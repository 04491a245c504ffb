"""Impulse sensitivity and noise of the ring DCO"""
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import jitter  # noqa: E402
import spicerun as sr  # noqa: E402

DECKS = Path(__file__).resolve().parent / "blocks"
RING = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
T_EN = 0.2e-9
EDGE = 50e-12


def code_lines(band, fine, vdd):
    lines = []
    for name, width, value in (("band", 5, band), ("fine", 10, fine)):
        for k in range(width):
            lines += [f"V{name}{k} {name}{k}_src 0 {vdd * ((value >> k) & 1):g}",
                      f"R{name}{k} {name}{k}_src {name}{k} 2k",
                      f"C{name}{k} {name}{k} 0 20f"]
    return "\n".join(lines)


def kicked_run(name, band, fine, vdd, t_stop, tmax, reltol, kicks):
    """A transient at one code with charge KICKS [(node, t, charge)]; returns t, taps, ring."""
    by_node = {}
    for node, t, q in kicks:
        by_node.setdefault(node, []).append(jitter.kick_pulse(t, q))
    sources = [f"Ik_{node} 0 xdco.{node} {jitter.pwl_text(p)}" for node, p in sorted(by_node.items())]
    vectors = [f"v(ph{k})" for k in range(8)] + [f"v(xdco.{n})" for n in RING]
    text = Template((DECKS / "dco_kicks.sp").read_text()).substitute(
        title=name, header=sr.env("HEADER"), netlist=sr.env("NETLIST"), vdd=f"{vdd:g}",
        t_en=f"{T_EN:.4e}", t_en_edge=f"{T_EN + EDGE:.4e}", codes=code_lines(band, fine, vdd),
        kicks="\n".join(sources) if sources else "* none in this run", reltol=f"{reltol:g}",
        tmax=f"{tmax:.4e}", tstop=f"{t_stop:.6e}", data=f"{name}.dat", vectors=" ".join(vectors))
    began = time.time()
    sr.run(name, text, minutes=30)
    print(f"  {name}: {len(kicks)} kicks, {t_stop * 1e9:.1f} ns, tmax {tmax * 1e12:.2f} ps, "
          f"{time.time() - began:.0f} s", file=sys.stderr, flush=True)
    t, v = sr.read_wrdata(Path(sr.env("DIR")) / f"{name}.dat", len(vectors))
    return t, v[:8], v[8:]


def tap_edges(t, taps, vdd, t_from):
    """Rising and falling crossings of every tap after T_FROM: sixteen series."""
    out = []
    for v in taps:
        for rising in (True, False):
            e = edges.crossings(t, v, vdd / 2, rising)
            out.append(e[e > t_from])
    return out


def held_noise(name, circuit, nodes, points, sense, f_start=1e5, f_stop=1e10, per_decade=4):
    """Single-sided noise current into held nodes, one .noise a point.

    NODES: {tag: node name}; POINTS: [{tag: volts}], each a bias point at
    which every held node is set; SENSE: [tag] the node read at each point.
    Returns [(freq, A/sqrt(Hz))] a point.
    """
    holds = []
    for tag, node in nodes.items():
        holds += [f"Vh_{tag} h_{tag} 0 DC {points[0][tag]:.6g} AC 1",
                  f"Vs_{tag} {node} h_{tag} DC 0",
                  f"Hn_{tag} n_{tag} 0 Vs_{tag} 1"]
    analyses = []
    for j, (volts, tag) in enumerate(zip(points, sense)):
        analyses += [f"alter vh_{k} dc = {v:.6g}" for k, v in volts.items()]
        analyses += [f"noise v(n_{tag}) vh_{tag} dec {per_decade} {f_start:g} {f_stop:g}",
                     f"wrdata {name}_{j}.dat noise{2 * j + 1}.onoise_spectrum"]
    text = Template((DECKS / "held_noise.sp").read_text()).substitute(
        title=name, header=sr.env("HEADER"), netlist=sr.env("NETLIST"), circuit=circuit,
        holds="\n".join(holds), analyses="\n".join(analyses))
    began = time.time()
    log, _ = sr.run(name, text, minutes=20)
    if "Using SPARSE" not in log:
        sr.fail(f"{name}: ngspice did not switch to the sparse solver for .noise")
    print(f"  {name}: {len(points)} noise points, {time.time() - began:.0f} s", file=sys.stderr, flush=True)
    out = []
    for j in range(len(points)):
        f, (density,) = sr.read_wrdata(Path(sr.env("DIR")) / f"{name}_{j}.dat", 1)
        out.append((f, density))
    return out


# Node offsets used to plan the kicks: node k's waveform is a0's delayed by
# OFFSET[k] eighths of a cycle. The analysis measures them again.
PLAN_OFFSET = {"a0": 0, "a1": 5, "a2": 2, "a3": 7, "b0": 4, "b1": 1, "b2": 6, "b3": 3}


def kick_plan(t_first, period, count, repeats, charge, gap):
    """Kicks [(node, t, charge)] at COUNT phases spread evenly in a0's frame, every node in turn.

    Each kick comes at least GAP cycles after the one before, the next phase
    taken greedily as the one that can come soonest. REPEATS of them, spread
    over the list, are followed at once by a kick of twice the charge at the
    same node and phase, the linearity check.
    """
    pending = [(RING[m % 8], ((m + 0.5) / count + PLAN_OFFSET[RING[m % 8]] / 8) % 1.0) for m in range(count)]
    stride = count // repeats + 1 if repeats else 0
    doubled = {pending[(m * stride) % count] for m in range(repeats)}
    kicks, last = [], None
    while pending:
        if last is None:
            node, x = pending.pop(0)
            at = x
        else:
            waits = [np.ceil(last + gap - x - 1e-9) + x for _, x in pending]
            node, x = pending.pop(int(np.argmin(waits)))
            at = min(waits)
        kicks.append((node, t_first + at * period, charge))
        last = at
        if (node, x) in doubled:
            last = np.ceil(last + gap - x - 1e-9) + x
            kicks.append((node, t_first + last * period, 2 * charge))
    return kicks


def node_offsets(t, ring, period, vdd, t_from):
    """Offset of every ring node's waveform behind a0's, in eighths of a cycle (0..7)."""
    rises = [edges.crossings(t, v, vdd / 2, True) for v in ring]
    rises = [r[r > t_from] for r in rises]
    ref = rises[0][1]
    out = []
    for r in rises:
        after = r[r >= ref - period / 16]
        eighths = (after[0] - ref) / period * 8
        if abs(eighths - round(eighths)) > 0.25:
            raise jitter.JitterError(f"a ring node's edge sits {eighths:.2f} eighths after a0's, "
                                     "not on an eighth of the cycle")
        out.append(int(round(eighths)) % 8)
    if sorted(out) != list(range(8)):
        raise jitter.JitterError(f"ring node offsets {out} are not the eight eighths of one cycle")
    return out


def common_windows(series, period, starts):
    """Mean edge time and mean cycle index of the sixteen tap series in each window.

    A window is one period from each of STARTS and holds exactly one edge of
    every series, so the rising/falling and a/b modes of the ring, which move
    single taps for many cycles after a start or a kick, cancel in its mean.
    """
    firsts = [s[0] for s in series]
    out = []
    for w in starts:
        picked, cycles = [], []
        for s, first in zip(series, firsts):
            inside = s[(s >= w) & (s < w + period)]
            if len(inside) != 1:
                raise jitter.JitterError(f"window at {w * 1e9:.3f} ns holds {len(inside)} edges of one tap")
            picked.append(inside[0])
            cycles.append(np.rint((inside[0] - first) / period))
        out.append((w, float(np.mean(picked)), float(np.mean(cycles))))
    return out


def dco_circuit(band, fine, vdd):
    """The DCO at one code with its loads, as in the kick deck, for .noise."""
    lines = [f"Vdd vdd 0 {vdd:g}", f"Ven en_src 0 {vdd:g}", "Ren en_src en 2k", "Cen en 0 30f",
             code_lines(band, fine, vdd),
             "Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6",
             "+ fine7 fine8 fine9 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 dco", "Cph0 ph0 0 10.7f"]
    lines += [f"Cph{k} ph{k} 0 5.1f" for k in range(1, 8)]
    return "\n".join(lines)


def ring_jitter(band, fine, vdd, period_est, steps, settings):
    """White and flicker period jitter of the ring at one code, from kicks and .noise.

    SETTINGS: kicks, repeats, charge, settle and gap (cycles), warmup and
    lead (cycles: en to the first window, first window to the first kick),
    tail (windows after the last kick), f_loop (the loop's bandwidth, below
    which the loop tracks the ring's phase), f_fit (the band of the noise fit).
    """
    cfg = settings
    period = period_est
    t_from = T_EN + cfg["warmup"] * period
    t_first = t_from + cfg["lead"] * period
    plan = kick_plan(t_first, period, cfg["kicks"], cfg["repeats"], cfg["charge"], cfg["gap"])
    t_last = plan[-1][1]
    t_stop = t_last + (cfg["settle"] + cfg["tail"] + 0.3) * period
    t, taps, ring = kicked_run("kicks", band, fine, vdd, t_stop, period / steps, 1e-4, plan)
    try:
        series = tap_edges(t, taps, vdd, t_from - 0.1 * period)
        period_run = float(np.median(np.diff(series[0])))
        starts = [t_from + m * period_run for m in range(int(cfg["lead"]) - 1)]
        times = [k[1] for k in plan]
        for j, k in enumerate(times):
            w = k + cfg["settle"] * period_run
            nxt = times[j + 1] if j + 1 < len(times) else t_stop
            while w + period_run < nxt - 1e-13:
                starts.append(w)
                w += period_run
                if j + 1 < len(times):
                    break
        windows = common_windows(series, period_run, starts)
        shifts, period_fit, scatter = jitter.edge_shifts(windows, times)
        offsets = node_offsets(t, ring, period_fit, vdd, t_from)
        a0_rises = edges.crossings(t, ring[0], vdd / 2, True)
    except (edges.EdgeError, jitter.JitterError) as err:
        sr.fail(f"kicks: {err}")

    # place each kick on the ring's phase, and in a0's frame
    samples = []
    for (node, tk, q), dt in zip(plan, shifts):
        before = a0_rises[a0_rises < tk]
        x = ((tk - before[-1]) / period_fit) % 1.0
        k = RING.index(node)
        samples.append({"node": node, "t": tk, "q": q, "dt": dt, "h": dt / q,
                        "x": x, "xr": (x - offsets[k] / 8) % 1.0})
    base = [s for s in samples if s["q"] == cfg["charge"]]

    # check linearity on the kicks repeated at twice the charge
    worst, pairs = 0.0, []
    for first, second in zip(samples[:-1], samples[1:]):
        if second["q"] == 2 * first["q"]:
            pairs.append((first["dt"], second["dt"]))
            if abs(first["dt"]) > 20 * scatter:
                worst = max(worst, abs(second["dt"] / (2 * first["dt"]) - 1))
    if len(pairs) != cfg["repeats"]:
        sr.fail(f"kicks: {len(pairs)} linearity pairs found, {cfg['repeats']} planned")

    # read the noise current into the kicked node at each kick's bias point
    points = []
    for s in base:
        at = s["t"] - 6e-12
        points.append({n: float(np.interp(at, t, v)) for n, v in zip(RING, ring)})
    spectra = held_noise("noise", dco_circuit(band, fine, vdd), {n: f"xdco.{n}" for n in RING},
                         points, [s["node"] for s in base], f_start=cfg["f_fit"][0],
                         f_stop=cfg["f_fit"][1], per_decade=2)
    try:
        for s, (f, density) in zip(base, spectra):
            s["A"], s["B"] = jitter.fit_noise(f, density)
        xr = np.array([s["xr"] for s in base])
        h = np.array([s["h"] for s in base])
        white = jitter.white_period_variance(xr, h, [s["B"] for s in base], period_fit, 8)
        gain = jitter.flicker_gain(xr, h, [s["A"] for s in base], period_fit, 8)
    except jitter.JitterError as err:
        sr.fail(f"kicks: {err}")
    tau = 4 * period_fit
    flicker = jitter.interval_variance(lambda f: gain / f, tau, cfg["f_loop"])
    return {"period_s": period_fit, "white_rms_s": np.sqrt(white), "flicker_4_rms_s": np.sqrt(flicker),
            "scatter_s": scatter, "linearity": worst, "pairs": pairs, "samples": samples,
            "shift_median_s": float(np.median(np.abs([s["dt"] for s in base])))}
