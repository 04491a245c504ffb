"""tdc_sweep: count errors of the embedded TDC (dco + prediv + tdc) at one corner.

Command bench (signoff entry `tdc_sweep`, cells dco, prediv, tdc). Runs in
$SIGNOFF_DIR, one ngspice thread a run, and prints `name = value` figures only.

1. search: one DCO-only transient over bands SEARCH_BANDS at fine 1023 and 0,
   a code step every SEARCH_DWELL_NS. Frequencies between the measured bands
   are interpolated; for each target f_t of TARGETS_MHZ the bench takes the
   band whose fine-0 frequency is nearest f_t and the band whose fine-1023
   frequency is nearest f_t; then the top band (31) at fine 0 and 1023.
2. one long transient of dco + prediv + tdc over the eight configurations in
   turn (the code stepped between them; the predivider counts on from one
   reset release, which bench/tdc/refgen.spice times to a rise of ph2, a
   quarter cycle from the rises of ph0 and ph4). Each configuration gets
   EDGES ref edges from the generator in bench/tdc/refgen.spice, which places
   every edge on the ring's own phase crossings in the run itself (no
   prediction of the ring's phase); ref follows the selected phase's own
   rising edge, shifted in time:
     32 sweep edges, at the centre of the first (T/32 later) and of the
        second (3T/32 later) sixteenth of the cycle after each of the eight
        phase boundaries, each twice, the second pass skipping one cycle:
        sixteen positions a cycle over two cycles. The shift is a matched
        lossless line, an exact delay (T from the search);
     16 boundary edges, 5 ps before and 5 ps after each phase boundary:
        shifted by an RC of 5 ps (late) or by its linear extrapolation
        2 s - RC(s) (early).
   ref's edge is therefore the tap's own, not a set ramp: 114-369 ps 10-90 %
   (median 210 ps) at tt in the CI run of 2026-12-20, about the ref_edge
   row's 150 ps limit but not held at it (signoff/pending: tdc-ref-slope).
   Each edge is held high TH after it reaches 80 %, then low TCLR at least;
   the generator arms the next one while its phase and the phase's shifted
   copy are both low, and fires only on a rise that began after it had armed. The time step is at most T/10 of
   the fastest configuration and TMAX, reltol RELTOL: the bench judges
   counts, which come from the run's own crossings, not frequencies.
   After the 640 MHz fine-1023 configuration one edge is held HOLD_NS high
   and HOLD_NS low: the word must hold for the logic's falling-edge capture,
   and the supplies of prediv and tdc are averaged over that 40 MHz period.
3. judging, from the long run alone: each word is read just before the next
   ref rise. The samplers hold it from their settling through ref low, so
   it is the word the logic's falling-edge capture gets 12.5 ns after the
   rise (the hold edge checks the hold over a whole 40 MHz period). It is
   decoded by model/phase.py (bit-exact with rtl/phase_decode.sv). The true
   phase: n = rises of ph0 since rst_n rose, x = fraction of the current ph0
   cycle at ref's VDD/2 crossing, Phi_true = 8 n + 8 x; the ideal TDC reads
   floor(Phi_true) mod 512. The bench fails (no figure) if the reset release
   came within T/8 of a rise of ph0 or ph4, a window got other than its
   planned number of edges, a boundary edge landed more than
   BOUNDARY_TOL_PS from its mark, or a configuration's sweep left an eighth
   of its two cycles without an edge or a stretch wider than SWEEP_GAP
   sixteenths (the generator aims at one edge a sixteenth).

Figures:
  count_errors      edges whose decoded Phi is more than one TDC step (an
                    eighth of a cycle) from floor(Phi_true), mod 512
  q_settle_ps       latest VDD/2 crossing of any q bit after a ref rise,
                    up to the read before the next rise
  edges_tested      edges decoded
  tdc_power_uw, prediv_power_uw   at the 640 MHz fine-1023 code, over the
                    40 MHz reference period of the hold edge (tdc: its own
                    supply; the ref tree's charge is the refbuf's)
  for review: the boundary edges' offsets from their crossings, counter A's
  latest settling after ph0 (fraction of T), each configuration's frequency.
"""
import math
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent / "model"))
import spicerun as sr  # noqa: E402
from phase import decode  # noqa: E402

TARGETS_MHZ = (320, 480, 640)
FINE_FULL = 1023
TOP_BAND = 31
SEARCH_BANDS = (0, 8, 16, 24, 31)
SEARCH_DWELL_NS = 9.0       # a code, DCO-only search run
SEARCH_SETTLE_NS = 2.0      # after a code step, before measuring
SEARCH_TMAX = 40e-12
EDGE = 50e-12               # code, enable, window edges; ref fall
TH = 0.1e-9                 # ref high after it reaches 80 %
TCLR = 0.2e-9               # ref low before the next edge may arm
ARM_LEAD = 0.12e-9          # the generator arms this long before the phase rises
SHIFT = 5e-12               # boundary edges: RC of the shift
HOLD = 12.5e-9              # the hold edge: a 40 MHz reference
SETTLE_CYCLES = 2           # after reset release and after the code step
STEPS_PER_CYCLE = 10        # maximum time step T / STEPS_PER_CYCLE ...
TMAX = 80e-12               # ... and at most this (the generator's latches)
HOLD_AFTER = "f640"         # the hold edge follows this target's fine-1023 configuration
GROUPS = (("f320", "f480", "f640", "top"),)  # the long runs, each at its own time step
RUN_MINUTES = 30            # a long run's time-out (the entry allows 40)
RELTOL = 3e-3               # the long run (KLU): counts, not frequencies, are judged
EDGES = 48                  # a configuration: 32 sweep + 16 boundary
EDGE_80 = 100e-12           # a tap's rise from VDD/2 to 80 %, at most (plan's margin)
WINDOW_MARGIN = 1.02        # a configuration's window over its planned length
BOUNDARY_TOL_PS = 3.0       # a boundary edge within 5 +- this of its crossing
SWEEP_GAP = 3.0             # sweep: widest untested stretch, sixteenths of a cycle
TAP_LOAD = "6f"             # search: a sampler plus prediv's input or its dummy

PORTS_DCO = (["en"] + [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(10)]
             + [f"ph{k}" for k in range(8)])
PH = [f"ph{k}" for k in range(8)]
A = [f"a{k}" for k in range(6)]
B = [f"b{k}" for k in range(6)]
Q = [f"q{k}" for k in range(20)]


# ---------------------------------------------------------------- deck parts
def pwl(name, node, pts):
    """A PWL voltage source; PTS [(t, v)] sorted, repeated times dropped."""
    out, last = [], -1.0
    for t, v in pts:
        if t <= last:
            t = last + 1e-15
        out.append(f"{t:.6e} {v:.6g}")
        last = t
    return f"V{name} {node} 0 PWL(" + " ".join(out) + ")"


def code_lines(segments, vdd):
    """PWL band/fine sources: code of segment i from its start time, EDGE steps."""
    lines = []
    for name, width, pick in (("band", 5, 0), ("fine", 10, 1)):
        for k in range(width):
            state = (segments[0][1][pick] >> k) & 1
            pts = [(0.0, vdd * state)]
            for t, code in segments[1:]:
                bit = (code[pick] >> k) & 1
                if bit != state:
                    pts += [(t, vdd * state), (t + EDGE, vdd * bit)]
                    state = bit
            lines.append(pwl(f"{name}{k}", f"{name}{k}", pts))
    return lines


def top_loads():
    """Wire loads of the top (spice/troughtrack.spice) on the nets between the cells."""
    lines = [f"Cwph{k} ph{k} 0 15f" for k in range(8)]
    lines += [f"Cw{n} {n} 0 2f" for n in A + B]
    lines += [f"Cw{n} {n} 0 20f" for n in Q]
    lines += [f"Cin{n} {n} 0 2f" for n in Q]          # the logic's capture flop
    return lines


def rising(t, v, vdd):
    return sr.crossings(t, v, vdd / 2, rising=True)


# ---------------------------------------------------------------- 1. search
def search(vdd):
    codes = [(b, f) for b in reversed(SEARCH_BANDS) for f in (FINE_FULL, 0)]
    t_en, t0 = 0.1e-9, 0.4e-9
    dwell = SEARCH_DWELL_NS * 1e-9
    segments = [(0.0 if j == 0 else t0 + j * dwell, c) for j, c in enumerate(codes)]
    t_end = t0 + len(codes) * dwell
    lines = [sr.deck_head("tdc_sweep search: DCO codes at this corner"),
             "*---- Sources", f"Vdd vdd 0 {vdd}",
             pwl("en", "en", [(0, 0), (t_en, 0), (t_en + EDGE, vdd)])]
    lines += code_lines(segments, vdd)
    lines += ["*---- DUT", "Xdco " + " ".join(PORTS_DCO) + " vdd 0 dco"]
    lines += [f"Cwph{k} ph{k} 0 15f" for k in range(8)]
    lines += [f"Cs{k} ph{k} 0 {TAP_LOAD}" for k in range(8)]
    lines += ["*---- Control", ".control", "set num_threads=1",
              f"tran {SEARCH_TMAX:.3e} {t_end:.6e} 0 {SEARCH_TMAX:.3e}",
              "wrdata search.dat v(ph0)", ".endc"]
    sr.run("search", "\n".join(lines) + "\n", minutes=6)
    t, (ph0,) = sr.read_wrdata(Path(sr.env("DIR")) / "search.dat", 1)
    rises = rising(t, ph0, vdd)
    f = {}
    for j, code in enumerate(codes):
        a = t0 + j * dwell + SEARCH_SETTLE_NS * 1e-9
        e = rises[(rises > a) & (rises < t0 + (j + 1) * dwell)]
        f[code] = (len(e) - 1) / (e[-1] - e[0]) if len(e) >= 2 else 0.0
    return f


def band_for(f, fine, ft):
    """Band whose frequency at FINE is nearest ft, by interpolation between measured bands."""
    pts = [(b, f[(b, fine)]) for b in SEARCH_BANDS if f[(b, fine)] > 0]
    if len(pts) < 2:
        sr.fail(f"search: the ring ran at fewer than two measured bands at fine {fine}")
    bands, vals = np.array([p[0] for p in pts], float), np.array([p[1] for p in pts])
    est = lambda b: float(np.interp(b, bands, vals))
    b = min(range(int(bands[0]), 32), key=lambda b: abs(est(b) - ft))
    return b, est(b)


def pick_runs(f):
    runs = []
    for ft in TARGETS_MHZ:
        cfg = []
        for fine in (0, FINE_FULL):
            b, fr = band_for(f, fine, ft * 1e6)
            cfg.append(((b, fine), fr))
        runs.append((f"f{ft}", cfg))
    top = [((TOP_BAND, fi), f[(TOP_BAND, fi)]) for fi in (0, FINE_FULL)]
    if min(fr for _, fr in top) <= 0:
        sr.fail("search: no frequency at the top band")
    runs.append(("top", top))
    return runs


# ---------------------------------------------------------------- 2. runs
def plan(T):
    """Edge schedule of one configuration at period T.

    Sweep edges follow the selected phase delayed by TD1 = T/32 (S1, the
    centre of the even sixteenth after the phase) or TD2 = 3T/32 (S2, the
    centre of the odd one); boundary edges by 5 ps. An edge of kind X frees
    the generator TD_X + EDGE_80 + th + tclr (+ latch delays) after its phase
    crossing; the generator must then arm (ARM_LEAD), with both the new phase
    and its shifted copy low (TD_X more, while the line still carries the
    last phase), before the next phase rises, so each kind advances the
    phase by its own `step` eighths, odd so that eight edges visit all eight
    phases. Returns the steps (S1, S2, B),
    the two delays and a generous length of the configuration (the skip of
    the second pass is one cycle).
    """
    td1, td2 = T / 32, 3 * T / 32
    steps = []
    for o in (td1, td2, SHIFT):
        st = math.ceil((2 * o + EDGE_80 + TH + TCLR + 0.12e-9 + ARM_LEAD + T / 32) / (T / 8))
        steps.append(st + 1 - st % 2)
    length = 16 * sum(steps) * T / 8 + 4 * T
    return tuple(steps), td1, td2, length


def phase_select(pairs, kind_expr):
    """B-source expressions sel_k: 1 when the counter selects phase k, for each
    (kind, step) in use (weighted by its window selector)."""
    terms = {k: [] for k in range(8)}
    for kind, st in pairs:
        for c in range(8):
            sel = "*".join(f"v(cb{j})" if (c >> j) & 1 else f"(1-v(cb{j}))" for j in range(3))
            terms[(c * st) % 8].append(f"v(w{kind}s{st})*{kind_expr[kind]}*{sel}")
    return [f"Bsel{k} sel{k} 0 V = {{{' + '.join(terms[k]) or '0'}}}" for k in range(8)]


def long_run(run, configs, vdd):
    """One transient over every configuration [(name, code, f_est)], the hold edge
    after the one named HOLD_AFTER. Returns (t, vectors, windows); a window is
    (start, end, T, step, name, code) or, for the hold edge, kind 'hold'."""
    t_en = 0.1e-9
    T0 = 1 / configs[0][2]
    t_rst = 3e-9 + 2 * T0                    # the reset generator arms here
    t_free = t_rst + (SETTLE_CYCLES + 1) * T0
    windows, codes = [], []
    for name, code, fr in configs:
        T = 1 / fr
        step, td1, td2, length = plan(T)
        if windows:
            codes.append((t_free, code))
            a = t_free + SETTLE_CYCLES * T + 0.5e-9
        else:
            codes.append((0.0, code))
            a = t_free
        windows.append({"a": a, "b": a + length * WINDOW_MARGIN, "T": T, "step": step,
                        "td": (td1, td2), "line": len(windows), "name": name, "code": code,
                        "kind": "cfg"})
        t_free = windows[-1]["b"] + 0.2e-9
        if name == HOLD_AFTER and code[1] == FINE_FULL:
            # one edge held HOLD high and HOLD low: its window closes while it is high
            a = windows[-1]["b"] + 1e-9
            windows.append({"a": a, "b": a + 2 * T + 3e-9, "T": T, "step": step,
                            "td": (td1, td2), "line": windows[-1]["line"], "name": name,
                            "code": code, "kind": "hold"})
            t_free = a + 2 * T + 2 * HOLD + 1e-9
    t = t_free
    t_end = t
    tmax = min(min(w["T"] for w in windows) / STEPS_PER_CYCLE, TMAX)

    lines = [sr.deck_head(f"tdc_sweep {run}: dco + prediv + tdc",
                          [BENCH / "tdc" / "refgen.spice"]),
             "*---- Options", f".options method=trap reltol={RELTOL:g} klu",
             "*---- Sources",
             f"Vdco vdd_dco 0 {vdd}", f"Vpre vdd_pre 0 {vdd}", f"Vtdc vdd_tdc 0 {vdd}",
             pwl("en", "en", [(0, 0), (t_en, 0), (t_en + EDGE, vdd)]),
             pwl("ini", "ini", [(0, 1), (0.3e-9, 1), (0.35e-9, 0)]),
             pwl("rst_en", "rst_en", [(0, 0), (t_rst, 0), (t_rst + EDGE, 1)])]
    lines += code_lines(codes, vdd)
    # generator controls, piecewise constant over each window (0..1 logic, ns)
    def per_window(value, default=0.0):
        pts = [(0, default)]
        for w in windows:
            a = w["a"] - 0.5e-9
            pts += [(a, pts[-1][1]), (a + EDGE, value(w))]
        return pts
    en, crst = [(0, 0)], [(0, 1)]
    for w in windows:
        en += [(w["a"], 0), (w["a"] + EDGE, 1), (w["b"], 1), (w["b"] + EDGE, 0)]
        crst += [(w["a"] - 0.3e-9, 1), (w["a"] - 0.3e-9 + EDGE, 0),
                 (w["b"] + 0.1e-9, 0), (w["b"] + 0.1e-9 + EDGE, 1)]
    lines += [pwl("gen_en", "gen_en", en), pwl("crst", "crst", crst),
              pwl("th", "th", per_window(lambda w: (HOLD if w["kind"] == "hold" else TH) * 1e9, TH * 1e9)),
              pwl("tclr", "tclr", per_window(lambda w: (HOLD if w["kind"] == "hold" else TCLR) * 1e9,
                                             TCLR * 1e9))]
    # kind selectors: counter 0-31 sweep (bit 3: S1 or S2), 32-47 boundary
    kind_expr = {0: "(1-v(cb5))*(1-v(cb3))", 1: "(1-v(cb5))*v(cb3)", 2: "v(cb5)"}
    pairs = sorted({(kind, w["step"][kind]) for w in windows for kind in range(3)})
    for kind, st in pairs:
        lines.append(pwl(f"w{kind}s{st}", f"w{kind}s{st}",
                         per_window(lambda w, kind=kind, st=st: 1.0 if w["step"][kind] == st else 0.0)))
    lines += phase_select(pairs, kind_expr)
    # edge counter, stepped at the rise of the clear
    lines += ["Bcc cc 0 V = {rg_sg(v(cl)-0.85)}",
              "Xcnt cc crst " + " ".join(f"cb{j}" for j in range(6)) + " 0 tdc_cnt6"]
    # phase selection and edge kinds: counter 0-31 sweep (S1 if bit 3 is 0,
    # else S2), 32-39 boundary -5 ps, 40-47 boundary +5 ps, 48 stop; phase
    # k = step * (count mod 8); the first edge of the second sweep pass
    # (count 16) skips one rise of its phase
    first16 = "*".join(["(1-v(cb0))", "(1-v(cb1))", "(1-v(cb2))", "(1-v(cb3))", "v(cb4)", "(1-v(cb5))"])
    lines += ["Bs0 s0 0 V = {" + " + ".join(f"v(sel{k})*v(ph{k})" for k in range(8)) + "}",
              f"Rd5 s0 d5 {SHIFT / 1e-15:.0f}", "Cd5 d5 0 1f"]
    # sweep shifts: a matched lossless line a configuration and kind (output =
    # input delayed by TD exactly), chosen by the window selectors lw<i>
    sweep = []
    for w in windows:
        if w["kind"] != "cfg":
            continue
        i = w["line"]
        for j, td in enumerate(w["td"]):
            lines += [f"Tl{i}k{j} s0 0 l{i}k{j} 0 Z0=50 TD={td:.6e} rel=10 abs=10", f"Rl{i}k{j} l{i}k{j} 0 50"]
        lines.append(pwl(f"lw{i}", f"lw{i}", per_window(lambda w2, i=i: 1.0 if w2["line"] == i else 0.0)))
        sweep.append(f"v(lw{i})*((1-v(cb3))*v(l{i}k0) + v(cb3)*v(l{i}k1))")
    lines += ["Bsw sw 0 V = {" + " + ".join(sweep) + "}",
              "Bsb sb 0 V = {(1-v(cb5))*v(sw) + v(cb5)*(1-v(cb4))*(v(cb3)*v(d5) + (1-v(cb3))*(2*v(s0)-v(d5)))}",
              f"Bskip skip 0 V = {{{first16}}}",
              f"Xgen s0 sb ini gen_en skip th tclr ref cl 0 tdc_refgen vdd={vdd}",
              f"Xrst ph1 ph2 ini rst_en rst_n 0 tdc_rstgen vdd={vdd}"]
    lines += ["*---- DUT",
              "Xdco " + " ".join(PORTS_DCO) + " vdd_dco 0 dco",
              "Xpre ph0 ph4 rst_n " + " ".join(A + B) + " vdd_pre 0 prediv",
              "Xtdc ref " + " ".join(PH + A + B + Q) + " vdd_tdc 0 tdc"]
    lines += top_loads()
    vecs = [f"v({p})" for p in PH] + ["v(ref)", "v(rst_n)"] + [f"v({n})" for n in A + Q] \
        + ["i(Vpre)", "i(Vtdc)"]
    lines += ["*---- Control", ".control", "set num_threads=1",
              f"tran {tmax:.3e} {t_end:.6e} 0 {tmax:.3e}",
              f"wrdata {run}.dat " + " ".join(vecs), ".endc"]
    sr.run(run, "\n".join(lines) + "\n", minutes=RUN_MINUTES)
    t, v = sr.read_wrdata(Path(sr.env("DIR")) / f"{run}.dat", len(vecs))
    return t, dict(zip(PH + ["ref", "rst_n"] + A + Q + ["ipre", "itdc"], v)), windows


# ---------------------------------------------------------------- 3. judge
def judge(t, d, windows, vdd):
    h = vdd / 2
    rel = rising(t, d["rst_n"], vdd)
    if len(rel) != 1:
        sr.fail(f"rst_n rose {len(rel)} times")
    t_rel = rel[0]
    r0_all = rising(t, d["ph0"], vdd)
    r4 = rising(t, d["ph4"], vdd)
    gap = min(np.min(np.abs(r0_all - t_rel)), np.min(np.abs(r4 - t_rel)))
    if gap < float(np.median(np.diff(r0_all[:8]))) / 8:
        sr.fail(f"rst_n rose {gap * 1e12:.0f} ps from a rise of ph0 or ph4 (less than T/8)")
    r0 = r0_all[r0_all > t_rel]
    rises = rising(t, d["ref"], vdd)
    falls = sr.crossings(t, d["ref"], h, rising=False)
    qx = np.sort(np.concatenate([sr.crossings(t, d[n], h, r) for n in Q for r in (True, False)]))
    cross = {k: rising(t, d[f"ph{k}"], vdd) for k in range(8)}
    res = {"edges": 0, "errors": 0, "settle": 0.0, "bnd": [], "bad": [], "t_rel": t_rel}
    for w in windows:
        er = rises[(rises > w["a"]) & (rises < w["b"] + 1e-9)]
        want = 1 if w["kind"] == "hold" else EDGES
        if len(er) != want:
            sr.fail(f"{w['name']} code {w['code']}: {len(er)} ref edges in its window, {want} "
                    "planned (the generator fell behind its plan)")
        pos16 = []
        for j, tr in enumerate(er):
            fl = falls[falls > tr]
            if not len(fl):
                sr.fail(f"the ref edge at {tr * 1e9:.3f} ns never falls")
            nxt = rises[rises > tr]
            t_read = (nxt[0] if len(nxt) else t[-1]) - 5e-12
            word = sum(1 << k for k, n in enumerate(Q) if np.interp(t_read, t, d[n]) > h)
            _, _, phi = decode(word)
            n = np.searchsorted(r0, tr, side="right")
            if n == 0 or n >= len(r0):
                sr.fail(f"the ref edge at {tr * 1e9:.3f} ns lies outside the counted cycles")
            phi_true = 8 * n + 8 * (tr - r0[n - 1]) / (r0[n] - r0[n - 1])
            err = (phi - math.floor(phi_true) % 512 + 256) % 512 - 256
            res["edges"] += 1
            if abs(err) > 1:
                res["errors"] += 1
                res["bad"].append((w["name"], w["code"], tr, phi, phi_true))
            c = qx[(qx > tr) & (qx < t_read)]
            if len(c):
                res["settle"] = max(res["settle"], c[-1] - tr)
            if w["kind"] == "hold":
                w["t_hold"] = tr
            elif j < 32:
                pos16.append(phi_true % 16 * 2)
            else:
                k = (j * w["step"][2]) % 8
                sgn = -1 if j < 40 else 1
                off = tr - cross[k][np.argmin(np.abs(cross[k] - tr))]
                res["bnd"].append(off * 1e12)
                if abs(off * 1e12 - sgn * SHIFT * 1e12) > BOUNDARY_TOL_PS:
                    sr.fail(f"a boundary edge landed {off * 1e12:+.2f} ps from ph{k}'s crossing, "
                            f"{sgn * SHIFT * 1e12:+.0f} ps planned")
        if w["kind"] == "cfg":
            # the sweep: every eighth of both cycles holds an edge, and no
            # stretch of the two cycles wider than SWEEP_GAP sixteenths is left
            pos = np.sort(np.array(pos16))
            gap = float(np.max(np.diff(np.concatenate([pos, [pos[0] + 32]]))))
            eighths = len({int(p // 2) for p in pos})
            res["gap"] = max(res.get("gap", 0.0), gap)
            if eighths < 16 or gap > SWEEP_GAP:
                sr.fail(f"{w['name']} code {w['code']}: the sweep hit {eighths} of the 16 eighths "
                        f"of two cycles, widest gap {gap:.2f} sixteenths")
            e = r0[(r0 > w["a"]) & (r0 < w["b"])]
            w["f"] = (len(e) - 1) / (e[-1] - e[0])
    return res


def a_settle(t, d, vdd, t_from):
    """Latest VDD/2 crossing of any A bit after a rise of ph0, as a fraction of that cycle."""
    h = vdd / 2
    r0 = rising(t, d["ph0"], vdd)
    r0 = r0[r0 > t_from]
    cr = np.sort(np.concatenate([sr.crossings(t, d[n], h, r) for n in A for r in (True, False)]))
    worst = 0.0
    for a, b in zip(r0[:-1], r0[1:]):
        c = cr[(cr > a) & (cr < b)]
        if len(c):
            worst = max(worst, (c[-1] - a) / (b - a))
    return worst


def main():
    c = sr.corner()
    vdd = c["vdd"]
    runs = dict(pick_runs(search(vdd)))
    total = {"edges": 0, "errors": 0, "settle": 0.0, "bnd": []}
    a_frac, power, freqs = 0.0, None, []
    for gi, group in enumerate(GROUPS):
        configs = [(name, code, fr) for name in group for code, fr in runs[name]]
        t, d, windows = long_run(f"sweep{gi + 1}", configs, vdd)
        res = judge(t, d, windows, vdd)
        for k in ("edges", "errors", "bnd"):
            total[k] += res[k]
        total["gap"] = max(total.get("gap", 0.0), res["gap"])
        total["settle"] = max(total["settle"], res["settle"])
        a_frac = max(a_frac, a_settle(t, d, vdd, res["t_rel"]))
        for name, code, tr, phi, ptrue in res["bad"][:8]:
            print(f"bench note: {name} code {code}: edge at {tr * 1e9:.3f} ns decoded {phi}, "
                  f"true {ptrue:.2f}", file=sys.stderr)
        freqs += [w for w in windows if w["kind"] == "cfg"]
        for w in windows:
            if w["kind"] == "hold":
                m = (t >= w["t_hold"] - 0.2e-9) & (t <= w["t_hold"] + 2 * HOLD - 0.2e-9)
                span = t[m][-1] - t[m][0]
                power = [-np.trapezoid(d[s][m], t[m]) * vdd / span for s in ("itdc", "ipre")]
    if power is None:
        sr.fail("no hold edge was run")
    sr.figure("count_errors", total["errors"], "{:.0f}")
    sr.figure("q_settle_ps", total["settle"] * 1e12, "{:.1f}")
    sr.figure("edges_tested", total["edges"], "{:.0f}")
    sr.figure("tdc_power_uw", power[0] * 1e6, "{:.1f}")
    sr.figure("prediv_power_uw", power[1] * 1e6, "{:.1f}")
    early = [o for o in total["bnd"] if o < 0]
    late = [o for o in total["bnd"] if o > 0]
    sr.figure("boundary_early_ps_min", min(early), "{:.2f}")
    sr.figure("boundary_early_ps_max", max(early), "{:.2f}")
    sr.figure("boundary_late_ps_min", min(late), "{:.2f}")
    sr.figure("boundary_late_ps_max", max(late), "{:.2f}")
    sr.figure("a_settle_frac_max", a_frac, "{:.3f}")
    sr.figure("sweep_gap_16ths_max", total["gap"], "{:.2f}")
    for w in freqs:
        sr.figure(f"fmhz_{w['name']}_b{w['code'][0]}_f{w['code'][1]}", w["f"] * 1e-6, "{:.1f}")


if __name__ == "__main__":
    main()
