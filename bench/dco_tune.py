"""dco_tune: tuning curves, fine-code steps, start-up and supply current of the ring DCO.

Command bench (signoff entry `dco_tune`, cell `dco`). At the corner signoff gives,
it runs ngspice on spice/dco.spice in four kinds of deck, one thread each, all in
$SIGNOFF_DIR, and prints `name = value` figures only.

1. start: 18 short runs. Bands 0, 15, 31 x fine 0, 1023 x three start states,
   set by .ic on the eight ring nodes at t = 0 with `en` low, `en` rising at
   START_EN_NS (50 ps edge): all nodes low, all nodes high, and the
   common-mode latch (a_k = b_k: 1 0 1 0 over the stages, the static state of
   the even common-mode loop). `en` low for START_EN_NS lets the block's stop
   logic act on that state (the logic holds en low for at least one 25 ns
   reference cycle). A case passes when ph0 and ph4 each swing below 10 % and
   above 90 % of VDD, their rising edges alternate near T/2 (differential),
   and the eight phases rise in the
   order ph0..ph7 with every spacing within 25 % of T/8 (the fundamental
   mode), all judged on the last two whole periods of ph0 in the window. The
   window is 20 ns after `en` rising (band 0), or first START_SHORT_NS (bands
   15, 31: a pass there is a start within 20 ns) and 20 ns if that fails.
   The runs also give this corner's frequency at those six codes, which sizes
   the time segments of the sweeps below.
2. bands: one transient, codes (b, 0) and (b, 1023) for b = 0..31, a code step
   every SETTLE_BAND + MEAS_BAND cycles (PWL code inputs, 50 ps edges).
3. fine: one transient a band (0 and 31), the codes 0, 1, 2, 3, 4, 7, 8,
   ..., 511, 512 (every carry 2^k - 1 -> 2^k and the plain LSB step 0 -> 1),
   then the first code again (the resolution check).
4. c640: one transient at the code nearest 640 MHz (from the band sweep) and
   +-128 LSB around it: supply current, power, node capacitance, fine LSB there.

Frequency: rising crossings of ph0 at VDD/2, linearly interpolated, first to
last edge of the window, counted after SETTLE_* cycles (at least SETTLE_NS)
of each code; the first code of a run also waits WARMUP_NS. Every phase
drives 3 fF (one TSPC sampler) besides the block's own 15 fF tap wire.

Figures: fmin_mhz (band 0, fine 0), fmax_mhz (band 31, fine 1023), overlap_pct
(least (f(b, 1023) - f(b+1, 0)) / f(b+1, 0)), fine_step_pct (largest |df|/f of
every fine step measured, wrong sign by its magnitude), start_failures; for
review band_step_*, fine_lsb_mhz_lowband/highband ((f(b, 1023) - f(b, 0)) /
1023), fine_carry_pct_<band>_<k> (signed step 2^k - 1 -> 2^k; k = 0 is the
plain LSB step 0 -> 1), fine_nonmonotonic (steps below zero), resolution_pct
(the same code twice), band_640 / fine_640 / f_640_mhz, fine_lsb_mhz_640
((f(c + 128) - f(c - 128)) / 256), idd_ma_640 and power_mw_640 (supply
current over whole cycles), node_cap_ff (charge a cycle / VDD / 8 at that
code: ring node, tap output load and crowbar charge together), and the
tuning curve: fmhz_b<band>_f0 and fmhz_b<band>_f1023 for every band
(docs/plots/plots.py draws them).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402

SETTLE_BAND = 1.0       # cycles after a code step before measuring, band sweep
SETTLE_FINE = 2.0       # the same, fine steps (a carry flips every fine bit)
SETTLE_NS = 2.0         # and at least this long after every code step
WARMUP_NS = 8.0         # more settling for the first code of a run (start-up after en)
MEAS_BAND = 1           # cycles measured a code, band sweep (0.1 % figures)
MEAS_FINE = 3           # cycles measured a code, fine steps (0.01 % figures)
STEPS_PER_CYCLE = 15    # maximum time step = T / STEPS_PER_CYCLE (trap's own step control is finer at edges)
RELTOL_BAND = 3e-4      # ngspice reltol, band sweep
RELTOL_FINE = 1e-4      # ngspice reltol, fine steps and the 640 MHz code
EDGE = 50e-12           # code and en edges
START_EN_NS = 2.0    # en low from t = 0 (start state by .ic) to here
START_SHORT_NS = 5.0  # first window after en rising
START_LONG_NS = 20.0    # the row's window
RESOLUTION_PCT = 0.01   # the same code measured twice must agree within this
FINE_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256, 511, 512]
FINE_BANDS = [0, 31]   # lowest and highest band; the mid band is left out to keep the run under 15 min

PORTS = (["en"] + [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(10)]
         + [f"ph{k}" for k in range(8)] + ["vdd", "0"])
RING = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
STATES = {
    "all_low": {n: 0 for n in RING},
    "all_high": {n: 1 for n in RING},
    "common_mode": {"a0": 1, "b0": 1, "a1": 0, "b1": 0, "a2": 1, "b2": 1, "a3": 0, "b3": 0},
}


def dut_lines(vdd, phase_load="3f"):
    """The DCO, its supply (Vdd, measured), and one sampler load on every phase."""
    lines = [f"Vdd vdd 0 {vdd}", "Xdco " + " ".join(PORTS) + " dco"]
    lines += [f"Cph{k} ph{k} 0 {phase_load}" for k in range(8)]
    return lines


def code_sources(segments, vdd, t_first):
    """PWL sources on band/fine: the code of segment i from its start time, 50 ps edges."""
    lines = []
    for name, width, pick in (("band", 5, 0), ("fine", 10, 1)):
        for k in range(width):
            level = lambda code: vdd * ((code[pick] >> k) & 1)
            pts = [(0.0, level(segments[0][1]))]
            for t0, code in segments[1:]:
                v_old, v_new = pts[-1][1], level(code)
                if v_new != v_old:
                    pts += [(t0, v_old), (t0 + EDGE, v_new)]
            body = " ".join(f"{t:.6e} {v:g}" for t, v in pts)
            lines.append(f"V{name}{k} {name}{k} 0 PWL({body})")
    return lines


def sweep(name, codes, f_est, vdd, meas_cycles, reltol, settle_cycles, tail_ns=0.5):
    """One transient over CODES; returns [(f_Hz, idd_A)] a code (idd over whole cycles)."""
    t_en = 0.2e-9
    segments, t = [], t_en + EDGE + 0.3e-9
    first_start = t
    bounds = []
    for j, code in enumerate(codes):
        period = 1.0 / f_est(code)
        settle = max(settle_cycles * period, SETTLE_NS * 1e-9) + (WARMUP_NS * 1e-9 if j == 0 else 0)
        dur = settle + (meas_cycles + 1.3) * period * 1.08
        segments.append((t, code))
        bounds.append((t, t + dur, settle))
        t += dur
    segments[0] = (0.0, codes[0])
    t_end = t + tail_ns * 1e-9
    tmax = 1.0 / max(f_est(c) for c in codes) / STEPS_PER_CYCLE
    deck = sr.deck_head(f"dco_tune {name}")
    deck += "\n".join(dut_lines(vdd) + code_sources(segments, vdd, first_start)) + "\n"
    deck += f"Ven en 0 PWL(0 0 {t_en:.4e} 0 {t_en + EDGE:.4e} {vdd})\n"
    deck += "\n".join([f".options method=trap reltol={reltol:g} abstol=1e-13 vntol=1e-7",
                       ".control", "set num_threads=1",
                       f"tran {tmax:.4e} {t_end:.6e} 0 {tmax:.4e}",
                       f"wrdata {name}.dat v(ph0) i(Vdd)", ".endc"]) + "\n"
    sr.run(name, deck, minutes=12)
    t_s, (ph0, idd) = sr.read_wrdata(Path(sr.env("DIR")) / f"{name}.dat", 2)
    rises = sr.crossings(t_s, ph0, vdd / 2, rising=True)
    out = []
    for code, (t0, t1, settle) in zip(codes, bounds):
        edges = rises[(rises > t0 + settle) & (rises < t1)]
        if len(edges) < meas_cycles + 1:
            sr.fail(f"{name}: code band {code[0]} fine {code[1]} gave {len(edges)} rising edges "
                    f"in its window, {meas_cycles} expected (ring stopped or far off the estimate)")
        edges = edges[:meas_cycles + 1] if len(edges) > meas_cycles + 1 else edges
        f = (len(edges) - 1) / (edges[-1] - edges[0])
        m = (t_s >= edges[0]) & (t_s <= edges[-1])
        i_avg = -np.trapezoid(idd[m], t_s[m]) / (edges[-1] - edges[0])
        out.append((f, i_avg))
    return out


def start_case(tag, band, fine, state, vdd, window_ns):
    """One start-up run; returns (passed, f_Hz or None)."""
    t_en = START_EN_NS * 1e-9
    t_end = t_en + EDGE + window_ns * 1e-9
    tmax = 20e-12
    deck = sr.deck_head(f"dco_tune start {tag}")
    lines = dut_lines(vdd)
    lines += [f"Vband{k} band{k} 0 {vdd * ((band >> k) & 1):g}" for k in range(5)]
    lines += [f"Vfine{k} fine{k} 0 {vdd * ((fine >> k) & 1):g}" for k in range(10)]
    lines.append(f"Ven en 0 PWL(0 0 {t_en:.4e} 0 {t_en + EDGE:.4e} {vdd})")
    lines.append(".ic " + " ".join(f"v(xdco.{n})={vdd * s:g}" for n, s in STATES[state].items()))
    lines += [f".options method=trap reltol={RELTOL_BAND:g}", ".control", "set num_threads=1",
              f"tran {tmax:.4e} {t_end:.6e} {t_en:.6e} {tmax:.4e}",
              "wrdata {0}.dat {1}".format(tag, " ".join(f"v(ph{k})" for k in range(8))), ".endc"]
    deck += "\n".join(lines) + "\n"
    sr.run(tag, deck, minutes=6)
    t, ph = sr.read_wrdata(Path(sr.env("DIR")) / f"{tag}.dat", 8)
    # judged on the last two whole periods of ph0 before the window ends
    r_all = sr.crossings(t, ph[0], vdd / 2, rising=True)
    if len(r_all) < 3:
        return False, None
    m = t >= r_all[-3]
    t = t[m]
    ph = [v[m] for v in ph]
    for k in (0, 4):
        if ph[k].min() > 0.1 * vdd or ph[k].max() < 0.9 * vdd:
            return False, None
    rises = [sr.crossings(t, v, vdd / 2, rising=True) for v in ph]
    r0 = rises[0]
    period = float(np.median(np.diff(r0)))
    # differential: one ph4 rising edge between consecutive ph0 rising edges, near T/2
    for a, b in zip(r0[:-1], r0[1:]):
        mid = rises[4][(rises[4] > a) & (rises[4] < b)]
        if len(mid) != 1 or abs((mid[0] - a) / period - 0.5) > 0.125:
            return False, None
    # fundamental mode: ph[k] rises k*T/8 after ph0, each spacing within 25 % of T/8
    a = r0[0]
    last = a
    for k in range(1, 8):
        nxt = rises[k][rises[k] > last]
        if len(nxt) == 0:
            return False, None
        gap = (nxt[0] - last) / (period / 8)
        if abs(gap - 1) > 0.25:
            return False, None
        last = nxt[0]
    return True, 1.0 / period


F_FALLBACK_LOW = 8 * (1 - 15 / 128) * 40e6   # Hz: N = 8, gb = 15/128 (second review, case 2)


def main():
    c = sr.corner()
    vdd = c["vdd"]

    # 1. start-up, and this corner's frequency at the six codes
    failures, f_at = 0, {}
    for band in (0, 15, 31):
        for fine in (0, 1023):
            for state in STATES:
                tag = f"start_b{band}_f{fine}_{state}"
                ok = False
                if band > 0:
                    ok, f = start_case(tag, band, fine, state, vdd, START_SHORT_NS)
                if not ok:
                    ok, f = start_case(tag + "_long", band, fine, state, vdd, START_LONG_NS)
                if ok:
                    f_at.setdefault((band, fine), f)
                else:
                    failures += 1
    if len(f_at) < 6:
        # the six calibration codes are needed to size the sweeps
        sr.figure("start_failures", failures, "{:.0f}")
        sr.fail("the ring did not start at every calibration code; no sweep can be sized")

    def f_est(code):
        b, fi = code
        xb = [0, 15, 31]
        lo = np.interp(b, xb, [f_at[(x, 0)] for x in xb])
        hi = np.interp(b, xb, [f_at[(x, 1023)] for x in xb])
        return lo + (hi - lo) * fi / 1023.0

    # 2. bands
    codes = [(b, fi) for b in range(32) for fi in (0, 1023)]
    res = sweep("bands", codes, f_est, vdd, MEAS_BAND, RELTOL_BAND, SETTLE_BAND)
    f = {code: r[0] for code, r in zip(codes, res)}
    f0 = np.array([f[(b, 0)] for b in range(32)])
    f1 = np.array([f[(b, 1023)] for b in range(32)])
    steps = np.diff(f0)
    overlap = (f1[:-1] - f0[1:]) / f0[1:] * 100

    # 3. fine steps and carries
    carries, all_steps, nonmono, repeat = {}, [], 0, []
    for band in FINE_BANDS:
        seq = [(band, x) for x in FINE_CODES] + [(band, FINE_CODES[0])]
        r = sweep(f"fine_b{band}", seq, f_est, vdd, MEAS_FINE, RELTOL_FINE, SETTLE_FINE)
        fr = {x: v[0] for x, v in zip(FINE_CODES, r)}
        repeat.append(abs(r[-1][0] - r[0][0]) / r[0][0] * 100)
        for lo, hi in zip(FINE_CODES[:-1], FINE_CODES[1:]):
            if hi != lo + 1:
                continue
            step = (fr[hi] - fr[lo]) / fr[lo] * 100
            all_steps.append(abs(step))
            nonmono += step < 0
            k = int(np.log2(hi)) if hi & (hi - 1) == 0 else None
            if lo == 0:
                carries[(band, 0)] = step
            elif k is not None:
                carries[(band, k)] = step
    resolution = max(repeat)
    if resolution > RESOLUTION_PCT:
        sr.fail(f"one code measured twice differs by {resolution:.4f} % (> {RESOLUTION_PCT} %): "
                "the fine steps cannot be resolved")

    # 4. the code nearest 640 MHz: supply current, node capacitance, fine LSB there
    target = 640e6
    cands = []
    for b in range(32):
        if f0[b] <= target <= f1[b]:
            fi = int(round((target - f0[b]) / (f1[b] - f0[b]) * 1023))
            cands.append((abs(fi - 512), b, fi))
    if not cands:
        sr.fail("no band reaches 640 MHz at this corner")
    _, b640, fi640 = min(cands)
    lo_c, hi_c = max(0, fi640 - 128), min(1023, fi640 + 128)
    seq = [(b640, fi640), (b640, lo_c), (b640, hi_c)]
    r = sweep("c640", seq, f_est, vdd, MEAS_FINE, RELTOL_FINE, SETTLE_FINE)
    f640, i640 = r[0]
    lsb640 = (r[2][0] - r[1][0]) / (hi_c - lo_c)
    node_cap = i640 / f640 / vdd / 8

    sr.figure("fmin_mhz", f0[0] / 1e6)
    sr.figure("fmax_mhz", f1[-1] / 1e6)
    sr.figure("overlap_pct", overlap.min())
    sr.figure("fine_step_pct", max(all_steps))
    sr.figure("start_failures", failures, "{:.0f}")
    sr.figure("band_step_mhz_min", steps.min() / 1e6)
    sr.figure("band_step_mhz_max", steps.max() / 1e6)
    sr.figure("band_step_pct_min", (steps / f0[:-1]).min() * 100)
    sr.figure("overlap_band_least", float(np.argmin(overlap)), "{:.0f}")
    sr.figure("fine_lsb_mhz_lowband", (f1[0] - f0[0]) / 1023 / 1e6)
    sr.figure("fine_lsb_mhz_highband", (f1[-1] - f0[-1]) / 1023 / 1e6)
    # Second review, case 2: fallback at N = 8 with gb = 15/128 runs the DCO at
    # 8 * (1 - 15/128) * 40 MHz = 282.5 MHz at every corner. The lowest band must
    # reach it with its fine code outside the watchdog's end zone (1/16 of the
    # range, 64 codes): the codes of band 0 below 282.5 MHz, at this corner's LSB.
    sr.figure("floor_headroom_codes", (F_FALLBACK_LOW - f0[0]) / ((f1[0] - f0[0]) / 1023))
    for (band, k), v in sorted(carries.items()):
        sr.figure(f"fine_carry_pct_{band}_{k}", v)
    sr.figure("fine_nonmonotonic", nonmono, "{:.0f}")
    sr.figure("resolution_pct", resolution)
    sr.figure("band_640", b640, "{:.0f}")
    sr.figure("fine_640", fi640, "{:.0f}")
    sr.figure("f_640_mhz", f640 / 1e6)
    sr.figure("fine_lsb_mhz_640", lsb640 / 1e6)
    sr.figure("idd_ma_640", i640 * 1e3)
    sr.figure("power_mw_640", i640 * vdd * 1e3)
    sr.figure("node_cap_ff", node_cap * 1e15)
    for band in range(32):
        sr.figure(f"fmhz_b{band}_f0", f0[band] / 1e6, "{:.2f}")
        sr.figure(f"fmhz_b{band}_f1023", f1[band] / 1e6, "{:.2f}")


if __name__ == "__main__":
    main()
