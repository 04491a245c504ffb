"""blocks: the transistor blocks at one corner, the DCO's rows, the model's fit and its rows"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcoruns  # noqa: E402
import dcosim  # noqa: E402
import dcotune  # noqa: E402
import edges  # noqa: E402
import quadnoise  # noqa: E402
import ringnoise  # noqa: E402
import spicerun as sr  # noqa: E402
from dcoruns import Segment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.fit import CARRY_CODES  # noqa: E402

DECKS = Path(__file__).resolve().parent / "blocks"

# Time steps: the convergence pair runs the bench again with BLOCKS_STEP_SCALE=2.
# The tuning sweeps run at T/50 of each sweep's fastest code (bands at T/30)
# and the supply steps at T/50.
STEP_SCALE = float(os.environ.get("BLOCKS_STEP_SCALE", "1"))
STEPS_PER_CYCLE = 50 * STEP_SCALE


def steps_option(name, default):
    """Steps a cycle from the environment variable NAME, else DEFAULT."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        value = 0.0
    if not 10 <= value <= 1000:
        sr.fail(f"{name}={text}: give the steps a cycle, 10 to 1000")
    return value


# The DCO's sweeps and supply steps alone at a finer step, outside CI (make dco-fine):
# BLOCKS_DCO_STEPS sets the fine, 640 MHz and supply runs, BLOCKS_BAND_STEPS the band
# sweeps (by default the same share of the first as in CI).
DCO_STEPS = steps_option("BLOCKS_DCO_STEPS", dcosim.STEPS_PER_CYCLE) * STEP_SCALE
BAND_STEPS = steps_option("BLOCKS_BAND_STEPS", DCO_STEPS / STEP_SCALE * dcotune.BAND_STEP_SHARE) * STEP_SCALE

# The carry term is a difference of two edge shifts of about 10 ps: at tt, band 17, it read
# 0.081, 0.092 and 0.095 ps a ps at 50, 100 and 200 steps a cycle, so its run takes 100.
CARRY_STEPS_PER_CYCLE = 100 * STEP_SCALE
KICK_STEPS_PER_CYCLE = 200 * STEP_SCALE
RELTOL = 1e-4
TRTOL = 40              # the step stays at T/50: local-error control adds no steps at the edges
RATIO = 1.3             # fastest over slowest code of one run

SUPPLY_DV = -0.09
SUPPLY_TARGETS_HZ = [290e6, 465e6, 650e6]
SKEW = 100e-12          # fine bit 9 this late at the carry
REF_HZ = 40e6
# Two reference edges 8 ns apart, not 25 ns, to shorten the run: a sampler's
# settling after the rise does not depend on how long the reference was low.
REF_SPACING = 8e-9
CODEREG_SPACING = 6e-9

# Random jitter at tt: kicks and .noise (ringnoise.ring_jitter)
KICKS = {"kicks": 20, "repeats": 4, "charge": 2e-15, "settle": 0.4, "gap": 1.45,
         "warmup": 6, "lead": 4, "tail": 3, "f_loop": 100e3, "f_fit": (1e3, 1e9)}

# The divider's share at tt: kicks on its switching nodes (quadnoise.divider_jitter)
DIVIDER = {"warmup": 3, "instants": 6, "before": 150e-12, "after": 120e-12, "charge": 0.25e-15,
           "keep": 0.02, "f_fit": (1e3, 1e9), "steps": 200 * STEP_SCALE}

# The model's rows, read from its figures.json
ROWS = ["lock_time_us", "period_jitter_ps", "bw_adaptive_khz", "bw_fallback_khz",
        "release_overshoot_pct", "droop_recovery_us"]


def commit():
    """The project's commit, marked when the tree differs from it; "unknown" outside git."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    if head.returncode or dirty.returncode:
        return "unknown"
    return head.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def progress(message):
    print(message, file=sys.stderr, flush=True)


def nearest_code(f0, f1, f_target):
    """(band, fine) nearest F_TARGET whose fine value lies nearest mid-range, by linear fine."""
    best = None
    for b in range(len(f0)):
        if f0[b] <= f_target <= f1[b]:
            fine = int(round((f_target - f0[b]) / (f1[b] - f0[b]) * 1023))
            if best is None or abs(fine - 512) < abs(best[1] - 512):
                best = (b, fine)
    if best is None:
        sr.fail(f"no band reaches {f_target / 1e6:.0f} MHz at this corner")
    return best


def measure_dco(corner):
    """The DCO at this corner: start cases, tuning sweeps, supply sensitivity, the carry term.

    Returns (tune, fit, review): the sweeps' results for the DCO's own rows, the
    model's fit of the DCO, and figures for review.
    """
    vdd = corner["vdd"]
    failures, f_at = dcotune.starts(vdd)
    sr.figure("start_failures", failures, "{:.0f}")
    if failures:
        sr.fail("the ring did not start at every start code; no sweep can be sized")
    tune = dcotune.sweeps(vdd, f_at, round(DCO_STEPS), round(BAND_STEPS))
    f0, f1 = tune["bands"]
    table = {}
    for b in range(32):
        table[(b, 0)], table[(b, 1023)] = 1 / f0[b], 1 / f1[b]
    est = lambda b, f: dcoruns.interp_period(table, b, f)  # noqa: E731

    # supply steps at three codes, and the major carry at the 640 MHz code's band,
    # without and with fine bit 9 late
    supply = []
    for f_target in SUPPLY_TARGETS_HZ:
        b, f = nearest_code(f0, f1, f_target)
        supply.append([Segment(b, f, vdd, 0, 2, est(b, f), "supply"),
                       Segment(b, f, vdd + SUPPLY_DV, 0, 2, est(b, f) * 1.15, "supply")])
    top = tune["codes640"][0]
    b = top[0]
    carry = [Segment(b, 511, vdd, 2, 3, est(b, 511), "carry"),
             Segment(b, 512, vdd, 2, 3, est(b, 512), "carry"),
             Segment(b, 511, vdd, 2, 3, est(b, 511), "carry"),
             Segment(b, 512, vdd, 2, 3, est(b, 512), "carry", late9=SKEW),
             Segment(b, 511, vdd, 2, 3, est(b, 511), "carry", late9=SKEW)]
    runs = dcoruns.pack(supply, RATIO)
    progress(f"blocks: {len(runs)} supply runs at {DCO_STEPS:g} steps a cycle, the carry at "
             f"{CARRY_STEPS_PER_CYCLE:g}")
    for j, segments in enumerate(runs):
        dcoruns.run(f"supply{j}", segments, DCO_STEPS, RELTOL, trtol=TRTOL)
    dcoruns.run("carry", carry, CARRY_STEPS_PER_CYCLE, RELTOL, trtol=TRTOL)
    runs.append(carry)
    with open(Path(sr.env("DIR")) / "dco_segments.txt", "w") as out:
        out.write("run band fine vdd settle count tag f_hz scatter_ps last_dropped_pct\n")
        for j, segments in enumerate(runs):
            for s in segments:
                out.write(f"{j} {s.band} {s.fine} {s.vdd:g} {s.settle} {s.count} {s.tag} "
                          f"{1 / s.period:.6e} {s.scatter * 1e12:.4f} {s.last_dropped * 100:.4f}\n")
    review = {}
    # the last cycle dropped after the large steps shows that they had settled
    dropped = [abs(s.last_dropped) for segments in runs for s in segments if s.settle >= 2]
    review["settle_last_dropped_pct"] = 100 * max(dropped)

    # Each bit's and carry's worth is the fine sweep's share of its own span times
    # the band sweep's span, since the band sweeps run at a coarser step and their
    # frequencies lie up to 0.6 % lower.
    fit = {"f_fine0_hz": [float(f) for f in f0], "f_fine1023_hz": [float(f) for f in f1],
           "bit_bands": list(dcotune.FINE_BANDS), "bit_hz": [],
           "carry_codes": CARRY_CODES, "carry_hz": []}
    for band in dcotune.FINE_BANDS:
        fr, _ = tune["fine"][band]
        scale = (f1[band] - f0[band]) / (fr[1023] - fr[0])
        fit["bit_hz"].append([float((fr[1 << k] - fr[0]) * scale) for k in range(10)])
        fit["carry_hz"].append([float((fr[c] - fr[0]) * scale) for c in CARRY_CODES])
    fit["supply_dv"] = SUPPLY_DV
    fit["supply_codes"] = [[p[0].band, p[0].fine] for p in supply]
    fit["supply_dt_frac"] = [p[1].period / p[0].period - 1 for p in supply]
    review["supply_f_hz"] = [1 / p[0].period for p in supply]

    up0, down0 = dcoruns.edge_shift(carry[0], carry[1]), dcoruns.edge_shift(carry[1], carry[2])
    up, down = dcoruns.edge_shift(carry[2], carry[3]), dcoruns.edge_shift(carry[3], carry[4])
    review["carry_up_ps_per_ps"] = (up - up0) / SKEW
    review["carry_down_ps_per_ps"] = (down - down0) / SKEW
    review["carry_glitch_up_ps"] = up0 * 1e12
    review["carry_glitch_down_ps"] = down0 * 1e12
    review["carry_band"] = b
    fit["carry_ps_per_ps"] = max(abs(review["carry_up_ps_per_ps"]), abs(review["carry_down_ps_per_ps"]))
    review["top_code"] = top
    review["top_period"] = 1 / tune["c640"][0]["f"]
    return tune, fit, review


def print_tuning(tune, vdd):
    """The DCO's own rows, and its tuning figures for review."""
    f0, f1 = tune["bands"]
    fine = tune["fine"]
    steps = np.diff(f0)
    overlap = (f1[:-1] - f0[1:]) / f0[1:] * 100
    worst_dnl, negative, largest_pct, step_lsb, bit_lsb = dcotune.fine_steps(fine)
    sr.figure("fmin_mhz", f0[0] / 1e6)
    sr.figure("fmax_mhz", f1[-1] / 1e6)
    sr.figure("overlap_pct", overlap.min())
    sr.figure("fine_step_pct", largest_pct)
    sr.figure("fine_negative_steps", negative, "{:.0f}")
    sr.figure("fine_dnl_lsb", worst_dnl)
    sr.figure("floor_codes_below", dcotune.floor_codes(fine), "{:.0f}")
    sr.figure("band_step_mhz_min", steps.min() / 1e6)
    sr.figure("band_step_mhz_max", steps.max() / 1e6)
    sr.figure("band_step_pct_min", (steps / f0[:-1]).min() * 100)
    sr.figure("overlap_band_least", float(np.argmin(overlap)), "{:.0f}")
    sr.figure("resolution_lsb", tune["resolution"])
    for band, (fr, lsb) in fine.items():
        sr.figure(f"fine_lsb_mhz_b{band}", lsb / 1e6)
        for k in range(10):
            sr.figure(f"fine_bit_lsb_b{band}_{k}", bit_lsb[(band, k)], "{:.3f}")
            sr.figure(f"fine_step_lsb_b{band}_{1 << k}", step_lsb[(band, 1 << k)], "{:.3f}")
        sr.figure(f"fine_step_lsb_b{band}_3", step_lsb[(band, 3)], "{:.3f}")

    # the code nearest 640 MHz: supply current, node capacitance, fine LSB there
    segs = tune["c640"]
    (b640, fi640), (_, lo_c), (_, hi_c) = tune["codes640"]
    f640, i640 = segs[0]["f"], segs[0]["idd"]
    sr.figure("band_640", b640, "{:.0f}")
    sr.figure("fine_640", fi640, "{:.0f}")
    sr.figure("f_640_mhz", f640 / 1e6)
    sr.figure("fine_lsb_mhz_640", (segs[2]["f"] - segs[1]["f"]) / (hi_c - lo_c) / 1e6)
    sr.figure("idd_ma_640", i640 * 1e3)
    sr.figure("power_mw_640", i640 * vdd * 1e3)
    sr.figure("node_cap_ff", i640 / f640 / vdd / 8 * 1e15)
    sr.figure("tap_spacing_error_pct", segs[0]["tap_error"] * 100)
    for band in range(32):
        sr.figure(f"fmhz_b{band}_f0", f0[band] / 1e6, "{:.2f}")
        sr.figure(f"fmhz_b{band}_f1023", f1[band] / 1e6, "{:.2f}")


def tdc_settle(corner, band, fine, period):
    """Latest crossing of any TDC output bit after each of two reference edges, in s."""
    vdd = corner["vdd"]
    t_ref = 3e-9
    t_stop = t_ref + REF_SPACING + 2e-9 + 1.5e-9
    q_loads = "\n".join(f"Cwq{k} q{k} 0 22f" for k in range(20))
    text = Template((DECKS / "tdc_settle.sp").read_text()).substitute(
        title="tdc_settle", header=sr.env("HEADER"), netlist=sr.env("NETLIST"), vdd=f"{vdd:g}",
        t_ref=f"{t_ref:.3e}", t_en="0.2n", t_en_edge="0.25n", ref_period=f"{REF_SPACING:.3e}",
        ref_high=f"{REF_SPACING / 2 - 2e-9:.3e}",
        codes=ringnoise.code_lines(band, fine, vdd), q_loads=q_loads, tmax=f"{period / (10 * STEP_SCALE):.4e}",
        tstop=f"{t_stop:.4e}", data="tdc_settle.dat",
        q_vectors=" ".join(f"v(q{k})" for k in range(20)))
    began = time.time()
    sr.run("tdc_settle", text, minutes=15)
    t, v = sr.read_wrdata(Path(sr.env("DIR")) / "tdc_settle.dat", 21)
    try:
        rises = edges.crossings(t, v[0], vdd / 2, True)
        if len(rises) != 2:
            sr.fail(f"tdc_settle: {len(rises)} reference edges, 2 planned")
        worst = 0.0
        for r, until in zip(rises, [rises[1], t[-1]]):
            last = None
            for q in v[1:]:
                c = np.concatenate([edges.crossings(t, q, vdd / 2, True), edges.crossings(t, q, vdd / 2, False)])
                c = c[(c > r) & (c < until)]
                if len(c):
                    last = max(c) if last is None else max(last, max(c))
            if last is None:
                sr.fail("tdc_settle: no output bit moved after a reference edge")
            worst = max(worst, last - r)
    except edges.EdgeError as err:
        sr.fail(f"tdc_settle: {err}")
    progress(f"  tdc_settle: {time.time() - began:.0f} s")
    return worst


def codereg_skew(corner):
    """Worst bit-to-bit arrival skew of the fine bits at the 511 <-> 512 carry, and the
    mean clock-to-output delay, in s; None when the code register is not among the cells."""
    netlist = Path(sr.env("NETLIST")).read_text(errors="replace")
    if not re.search(r"^\s*\.subckt\s+codereg\b", netlist, re.M | re.I):
        progress("  codereg: not among the cells; its skew enters the fit as 0")
        return None
    kit = os.environ.get("PDK_ROOT")
    stdcells = Path(kit or "") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit or not stdcells.exists():
        sr.fail(f"codereg: the kit's standard cells are not at {stdcells}")
    vdd = corner["vdd"]
    t_ref, spacing = 3e-9, CODEREG_SPACING
    up, down = t_ref + spacing / 2, t_ref + 1.5 * spacing
    low = f"0 {vdd:g} {up:.4e} {vdd:g} {up + 1e-10:.4e} 0 {down:.4e} 0 {down + 1e-10:.4e} {vdd:g}"
    high = f"0 0 {up:.4e} 0 {up + 1e-10:.4e} {vdd:g} {down:.4e} {vdd:g} {down + 1e-10:.4e} 0"
    drivers = []
    for name, width, source in (("band", 5, lambda k: "vdd" if k < 4 else "0"),
                                ("fine", 10, lambda k: "dhigh" if k == 9 else "dlow")):
        for k in range(width):
            drivers += [f"XL{name}{k} {source(k)} 0 0 vdd vdd {name}_d{k} sky130_fd_sc_hd__buf_2",
                        f"Cw{name}{k} {name}_d{k} 0 20f"]
    t_stop = t_ref + 2 * spacing + 2e-9 + 1.5e-9
    text = Template((DECKS / "codereg_skew.sp").read_text()).substitute(
        title="codereg_skew", header=sr.env("HEADER"), netlist=sr.env("NETLIST"), stdcells=stdcells,
        vdd=f"{vdd:g}", t_ref=f"{t_ref:.3e}", ref_high=f"{spacing / 2 - 2e-9:.3e}",
        ref_period=f"{spacing:.3e}", low=low, high=high, drivers="\n".join(drivers),
        tmax=f"{20e-12 / STEP_SCALE:.4e}", tstop=f"{t_stop:.4e}", data="codereg_skew.dat")
    began = time.time()
    sr.run("codereg_skew", text, minutes=10)
    t, v = sr.read_wrdata(Path(sr.env("DIR")) / "codereg_skew.dat", 11)
    try:
        rises = edges.crossings(t, v[0], vdd / 2, True)
        if len(rises) != 3:
            sr.fail(f"codereg_skew: {len(rises)} clock edges, 3 planned")
        skew, delays = 0.0, []
        for r in rises[1:]:
            arrivals = []
            for q in v[1:]:
                c = np.concatenate([edges.crossings(t, q, vdd / 2, True), edges.crossings(t, q, vdd / 2, False)])
                c = c[(c > r) & (c < r + 2e-9)]
                if len(c) != 1:
                    sr.fail("codereg_skew: a fine bit did not move once at the carry")
                arrivals.append(c[0])
            skew = max(skew, max(arrivals) - min(arrivals))
            delays.append(float(np.mean(arrivals)) - r)
    except edges.EdgeError as err:
        sr.fail(f"codereg_skew: {err}")
    progress(f"  codereg_skew: {time.time() - began:.0f} s")
    return skew, float(np.mean(delays))


def run_model(fit_path):
    """The model's closed-loop cases on this fit; returns its figures."""
    if shutil.which("cocotb-config") is None:
        sr.fail("cocotb-config is not on PATH: run the bench through make (make sim BENCH=blocks), "
                "which puts build/venv first")
    out = Path(sr.env("DIR")) / "model"
    out.mkdir(exist_ok=True)
    began = time.time()
    log = out / "cases.log"
    with open(log, "w") as handle:
        done = subprocess.run([sys.executable, "-m", "model.cases", "--fit", str(fit_path),
                               "--out", str(out), "--set", "rows"], cwd=ROOT, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=30 * 60)
    path = out / "figures.json"
    if not path.exists():
        sr.fail(f"model.cases wrote no {path}")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        sr.fail(f"{path}: {err}")
    wanted = [r for r in ROWS if r != "period_jitter_ps" or "jitter" in json.loads(Path(fit_path).read_text())]
    # A case that could not run leaves its rows out of figures.json. They are left unprinted,
    # so signoff reports them as not measured, and the rows that were measured are still judged.
    missing = [r for r in wanted if not isinstance(figures.get(r), (int, float))]
    if done.returncode != 0 or missing:
        progress(f"  model.cases exited {done.returncode}; rows without a figure: {', '.join(missing) or 'none'}; "
                 f"see {log}")
        if not missing:
            sr.fail(f"model.cases exited {done.returncode} but {path} holds every row")
    progress(f"  model cases: {time.time() - began:.0f} s")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--starts-only", action="store_true",
                        help="run the DCO's start cases alone (crossing corners)")
    args = parser.parse_args()
    began = time.time()
    corner = sr.corner()
    progress(f"blocks at {corner['name']}: {corner['vdd']} V, {corner['temp']} C")
    if args.starts_only:
        failures, _ = dcotune.starts(corner["vdd"])
        sr.figure("start_failures", failures, "{:.0f}")
        sr.figure("run_time_s", time.time() - began, "{:.0f}")
        return
    tune, fit, review = measure_dco(corner)
    print_tuning(tune, corner["vdd"])
    band, fine = review["top_code"]
    f_top = 1 / review["top_period"]

    settle = tdc_settle(corner, band, fine, 1 / f_top)
    register = codereg_skew(corner)
    record = {"corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"],
              "made_by": f"bench/blocks.py at {corner['name']}, {time.strftime('%Y-%m-%d')}, commit {commit()}"
                         + (f", time steps / {STEP_SCALE:g}" if STEP_SCALE != 1 else "")
                         + (f", DCO sweeps at T/{DCO_STEPS:g} (bands T/{BAND_STEPS:g})"
                            if "BLOCKS_DCO_STEPS" in os.environ or "BLOCKS_BAND_STEPS" in os.environ else "")}
    record.update(fit)
    record.update({"ref_hz": REF_HZ, "tdc_settle_ps": settle * 1e12,
                   "codereg_skew_ps": 0.0 if register is None else register[0] * 1e12})
    if register is not None:
        record["codereg_delay_ps"] = register[1] * 1e12
    record["carry_ps_per_ps"] = fit["carry_ps_per_ps"]
    record["carry_glitch_ps"] = [review["carry_glitch_up_ps"], review["carry_glitch_down_ps"]]

    ring = divider = None
    if corner["name"] == "tt":
        ring = ringnoise.ring_jitter(band, fine, corner["vdd"], 1 / f_top, KICK_STEPS_PER_CYCLE, KICKS)
        divider = quadnoise.divider_jitter(corner["vdd"], ring["period_s"], DIVIDER)
        record["jitter"] = {"dco_period_rms_ps": ring["white_rms_s"] * 1e12,
                            "divider_rms_ps": divider["period_rms_s"] * 1e12,
                            "made_by": f"bench/blocks.py at tt, {time.strftime('%Y-%m-%d')}: "
                                       "impulse sensitivity from charge kicks, device noise from .noise"}

    fit_path = Path(sr.env("DIR")) / "fit.json"
    fit_path.write_text(json.dumps(record, indent=1) + "\n")
    progress(f"  fit written to {fit_path}")

    # print the fit before the model runs, so that a failed case still leaves it for review
    sr.figure("f_b31_f0_mhz", fit["f_fine0_hz"][31] / 1e6)
    sr.figure("f_b0_f1023_mhz", fit["f_fine1023_hz"][0] / 1e6)
    lsb = [(h1 - h0) / 1023 for h0, h1 in zip(fit["f_fine0_hz"], fit["f_fine1023_hz"])]
    sr.figure("top_band", band, "{:.0f}")
    sr.figure("top_fine", fine, "{:.0f}")
    sr.figure("f_top_mhz", f_top / 1e6)
    sr.figure("lsb_khz_top", lsb[band] / 1e3)
    for (b, f), d in zip(fit["supply_codes"], fit["supply_dt_frac"]):
        sr.figure(f"supply_b{b}_f{f}_pct", d * 100)
    sr.figure("tdc_settle_ps", record["tdc_settle_ps"])
    sr.figure("codereg_skew_ps", record["codereg_skew_ps"])
    sr.figure("codereg_measured", 0 if register is None else 1, "{:.0f}")
    if register is not None:
        sr.figure("codereg_delay_ps", record["codereg_delay_ps"])
    sr.figure("carry_ps_per_ps", fit["carry_ps_per_ps"], "{:.4f}")
    for k in ("carry_up_ps_per_ps", "carry_down_ps_per_ps", "carry_glitch_up_ps", "carry_glitch_down_ps",
              "settle_last_dropped_pct"):
        sr.figure(k, review[k], "{:.4f}")
    if ring is not None:
        sr.figure("jitter_dco_period_rms_ps", ring["white_rms_s"] * 1e12, "{:.4f}")
        sr.figure("jitter_dco_4_cycles_rms_ps", 2 * ring["white_rms_s"] * 1e12, "{:.4f}")
        sr.figure("jitter_flicker_4_cycles_rms_ps", ring["flicker_4_rms_s"] * 1e12, "{:.4f}")
        sr.figure("jitter_kick_shift_median_ps", ring["shift_median_s"] * 1e12, "{:.4f}")
        sr.figure("jitter_kick_scatter_ps", ring["scatter_s"] * 1e12, "{:.5f}")
        sr.figure("jitter_linearity_pct", ring["linearity"] * 100, "{:.2f}")
        sr.figure("jitter_f_mhz", 1e-6 / ring["period_s"], "{:.2f}")
        sr.figure("jitter_divider_period_rms_ps", divider["period_rms_s"] * 1e12, "{:.4f}")
        sr.figure("jitter_divider_scatter_ps", divider["scatter_s"] * 1e12, "{:.5f}")
        sr.figure("jitter_divider_end_fraction", divider["end_fraction"], "{:.3f}")
        for n, part in divider["parts"].items():
            sr.figure(f"jitter_divider_{re.sub(r'[^A-Za-z0-9]', '_', n)}_ps", np.sqrt(part) * 1e12, "{:.4f}")

    figures = run_model(fit_path)
    for name in ROWS:
        if name in figures:
            sr.figure(name, float(figures[name]))
    for name, value in figures.items():
        if name not in ROWS and isinstance(value, (int, float)):
            sr.figure(f"model_{re.sub(r'[^A-Za-z0-9_]', '_', name)}", float(value))

    sr.figure("run_time_s", time.time() - began, "{:.0f}")


if __name__ == "__main__":
    main()
