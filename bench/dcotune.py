"""Ring DCO start-up and tuning sweeps"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcosim  # noqa: E402
import spicerun as sr  # noqa: E402

# Start cases: every band and fine code here, from each start state
START_BANDS = (0, 7, 15, 23, 31)
START_FINES = (0, 1023)
RING = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]
STATES = {
    "all_low": {n: 0 for n in RING},
    "all_high": {n: 1 for n in RING},
    "common_mode": {"a0": 1, "b0": 1, "a1": 0, "b1": 0, "a2": 1, "b2": 1, "a3": 0, "b3": 0},
}
START_WINDOW_NS = 20.0    # the row: a start within 20 ns of en crossing VDD/2
START_SHORT_PERIODS = 3   # first, a window of this many periods (a pass there is a start within 20 ns)
# Later states, sized from the first state's frequency: two periods and 4 ns. In the CI run
# of 611c12f every case was judged a start from two periods and 1.6 to 3.6 ns after en
# crossed VDD/2, and three periods alone sent bands 23 and 31 to a second, 20 ns run.
START_NEXT_PERIODS = 2
START_LEAD_NS = 4.0
START_STEPS = 8          # time steps a period; the start runs judge the mode, not the frequency
START_RELTOL = 3e-4

# en comes from a copy of the power-on reset's output stage (spice/por.spice:
# XMP3/XMN3 skewed inverter, XMP4/XMN4 output inverter, Cw_o), whose input c
# rises at VDD / (2 RC) with RC = 0.39 us (Rd 0.63 MOhm, Cd 0.62 pF), the
# por's delay node at its threshold.
POR_STAGE = [
    "XMP3 cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42",
    "XMN3 cb c 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42",
    "XMP4 en cb vdd vdd sky130_fd_pr__pfet_01v8 w=1.04 l=0.5 ad=0.30 as=0.30 pd=2.66 ps=2.66",
    "XMN4 en cb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26",
    "Cw_o en 0 10f",
    "Croute en 0 20f",
]
POR_RC = 0.39e-6
POR_LEAD = 0.008          # V: c starts this far below the stage's switching point
POR_T0 = 1e-9             # c steps to that level here, then ramps

# Sweeps
BAND_SETTLE, BAND_CYCLES = 1.5, 1        # cycles after a code step, cycles measured
BAND_STEP_SHARE = 0.6     # band figures need 0.1 %, not 0.1 LSB
FINE_SETTLE, FINE_CYCLES = 1.0, 4
C640_CYCLES = 4
SETTLE_NS = 0.8
WARMUP_NS = 6.0
WARMUP_CYCLES = 10       # the ring settles to 0.01 % in about 8 cycles after en
FINE_BANDS = (0, 8, 15, 23, 31)
FINE_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255, 256, 511, 512, 1023]
RESOLUTION_LSB = 0.1      # the same code measured twice must agree within this

# Fallback at N = 8 with gb = 15/128 runs the DCO at 282.5 MHz, which the lowest
# band must reach with its fine code outside the watchdog's end zone (64 codes).
F_FALLBACK_LOW = 8 * (1 - 15 / 128) * 40e6


def por_stage(vdd):
    """Input level at which the por output stage switches, and en's delay on the ramp.

    Returns (c0, t_cross): the level c starts from, and when en then crosses VDD/2.
    """
    slope = vdd / (2 * POR_RC)
    deck = sr.deck_head("blocks: por output stage")
    deck += "\n".join([f"Vdd vdd 0 {vdd}", "Vc c 0 0"] + POR_STAGE + [
        ".control", "set num_threads=1", f"dc Vc 0 {vdd} 1m",
        f"meas dc csw find v(c) when v(en)={vdd / 2} rise=1", f"let c0 = csw - {POR_LEAD}",
        f"let c1 = c0 + {slope * 40e-9:.5f}",
        f"alter @vc[pwl] = [ 0 0 {POR_T0:.4e} $&c0 {POR_T0 + 40e-9:.4e} $&c1 ]", "echo c0_level = $&c0",
        "tran 20p 40n", f"meas tran tcross when v(en)={vdd / 2} rise=1", ".endc"]) + "\n"
    deck = deck.replace('Vc c 0 0', 'Vc c 0 PWL(0 0 1n 0)')
    _, meas = sr.run("por_stage", deck, minutes=2, expect_meas=["csw", "tcross", "c0_level"])
    return meas["c0_level"], meas["tcross"]


def start_runs(tag, cases, state, vdd, por):
    """Start cases (band, fine, window_ns) from STATE, one transient each in one ngspice run.

    Returns [(passed, f_Hz or None)].
    """
    c0, t_cross = por
    slope = vdd / (2 * POR_RC)
    lines = [f"Vdd vdd 0 {vdd}"] + dcosim.dut_lines() + POR_STAGE
    band, fine, _ = cases[0]
    lines += [f"Vband{k} band{k} 0 {vdd * ((band >> k) & 1):g}" for k in range(5)]
    lines += [f"Vfine{k} fine{k} 0 {vdd * ((fine >> k) & 1):g}" for k in range(10)]
    t_last = t_cross + max(w for *_, w in cases) * 1e-9 + 2e-9
    lines.append(f"Vc c 0 PWL(0 0 {POR_T0:.4e} {c0:.5f} {t_last:.6e} {c0 + slope * (t_last - POR_T0):.5f})")
    lines.append(".ic " + " ".join(f"v(xdco.{n})={vdd * s:g}" for n, s in STATES[state].items()))
    vectors = "v(en) " + " ".join(f"v(ph{k})" for k in range(8))
    lines += [f".options method=trap reltol={START_RELTOL:g} klu", ".control", "set num_threads=1",
              f"save {vectors}"]
    for j, (band, fine, window_ns) in enumerate(cases):
        tmax = 1.0 / dcosim.guess((band, fine)) / START_STEPS
        t_end = t_cross + (window_ns + 0.3) * 1e-9
        lines += [f"alter vband{k} dc={vdd * ((band >> k) & 1):g}" for k in range(5)]
        lines += [f"alter vfine{k} dc={vdd * ((fine >> k) & 1):g}" for k in range(10)]
        lines += [f"tran {tmax:.4e} {t_end:.6e} 0 {tmax:.4e}", f"wrdata {tag}_{j}.dat {vectors}", "destroy all"]
    lines.append(".endc")
    sr.run(tag, sr.deck_head(f"blocks: DCO start from {state}") + "\n".join(lines) + "\n", minutes=15)
    out = []
    for j, (band, fine, window_ns) in enumerate(cases):
        t, vectors = sr.read_wrdata(Path(sr.env("DIR")) / f"{tag}_{j}.dat", 9)
        en, ph = vectors[0], vectors[1:]
        en_up = sr.crossings(t, en, vdd / 2, rising=True)
        if len(en_up) != 1:
            sr.fail(f"{tag}: en crossed VDD/2 upwards {len(en_up)} times in case {j}")
        if t[-1] < en_up[0] + window_ns * 1e-9:
            sr.fail(f"{tag}: case {j} ends {(en_up[0] + window_ns * 1e-9 - t[-1]) * 1e9:.1f} ns short of its window")
        out.append(judge(t, ph, vdd, en_up[0] + window_ns * 1e-9))
    return out


def judge(t, ph, vdd, t_end):
    """Fundamental differential mode on the last two whole periods of ph0 before T_END."""
    keep = t <= t_end
    t, ph = t[keep], [v[keep] for v in ph]
    r_all = sr.crossings(t, ph[0], vdd / 2, rising=True)
    if len(r_all) < 3:
        return False, None
    m = t >= r_all[-3]
    t, ph = t[m], [v[m] for v in ph]
    for k in (0, 4):
        if ph[k].min() > 0.1 * vdd or ph[k].max() < 0.9 * vdd:
            return False, None
    rises = [sr.crossings(t, v, vdd / 2, rising=True) for v in ph]
    r0 = rises[0]
    period = float(np.median(np.diff(r0)))

    # differential: one ph4 rise between two ph0 rises, near T/2
    for a, b in zip(r0[:-1], r0[1:]):
        mid = rises[4][(rises[4] > a) & (rises[4] < b)]
        if len(mid) != 1 or abs((mid[0] - a) / period - 0.5) > 0.125:
            return False, None

    # fundamental mode: ph[k] rises k*T/8 after ph0, each gap within 25 % of T/8
    last = r0[0]
    for k in range(1, 8):
        nxt = rises[k][rises[k] > last]
        if len(nxt) == 0 or abs((nxt[0] - last) / (period / 8) - 1) > 0.25:
            return False, None
        last = nxt[0]
    return True, 1.0 / period


def plan(codes, estimate, settle, cycles=BAND_CYCLES):
    """Segments of one sweep; the first code also waits for the ring to start."""
    warmup = max(WARMUP_NS * 1e-9, WARMUP_CYCLES / estimate(codes[0]))
    return dcosim.plan(codes, estimate, settle, cycles, SETTLE_NS * 1e-9, first_extra_ns=warmup)


def start_window(code, f_at):
    """First window of a start case in ns.

    The first state's frequencies size the sweeps and pick the 640 MHz code,
    so its windows stay three periods of the guess.
    """
    if code in f_at:
        return min(START_WINDOW_NS, START_NEXT_PERIODS * 1.1 / f_at[code] * 1e9 + START_LEAD_NS)
    period = 1.0 / (dcosim.guess(code) / 1.1) * 1.1
    return min(START_WINDOW_NS, START_SHORT_PERIODS * period * 1e9)


def starts(vdd):
    """Every start case from every start state; returns (failures, {code: f_Hz}).

    The frequencies come from the passing cases and size the sweeps.
    """
    por = por_stage(vdd)
    codes = [(b, fi) for b in START_BANDS for fi in START_FINES]
    failures, f_at = 0, {}
    for state in STATES:
        print(f"blocks: DCO starts from {state}", file=sys.stderr, flush=True)

        # windows of a few periods: of the guess at first, then of the first state's frequency
        short = [(b, fi, start_window((b, fi), f_at)) for b, fi in codes]
        res = start_runs(f"start_{state}", short, state, vdd, por)
        again = [(b, fi, START_WINDOW_NS) for (b, fi, w), (ok, _) in zip(short, res)
                 if not ok and w < START_WINDOW_NS]
        if again:
            res_again = iter(start_runs(f"start_{state}_long", again, state, vdd, por))
            res = [next(res_again) if not ok and w < START_WINDOW_NS else (ok, f)
                   for (b, fi, w), (ok, f) in zip(short, res)]
        for (band, fine), (ok, f) in zip(codes, res):
            if ok:
                f_at.setdefault((band, fine), f)
            else:
                failures += 1
                print(f"blocks: no DCO start at band {band} fine {fine} from {state}", file=sys.stderr)
    return failures, f_at


def code_640(f_at):
    """(band, fine) nearest 640 MHz and nearest mid-range, from the start cases' frequencies."""
    f_lo = np.interp(range(32), START_BANDS, [f_at[(b, 0)] for b in START_BANDS])
    f_hi = np.interp(range(32), START_BANDS, [f_at[(b, 1023)] for b in START_BANDS])
    cands = [(abs(fi - 512), b, fi) for b in range(32) if f_lo[b] <= 640e6 <= f_hi[b]
             for fi in [int(round((640e6 - f_lo[b]) / (f_hi[b] - f_lo[b]) * 1023))]]
    if not cands:
        sr.fail("no band reaches 640 MHz at this corner")
    _, band, fine = min(cands)
    return band, fine


def sweeps(vdd, f_at, steps, band_steps=None):
    """Bands, fine codes of five bands and the 640 MHz code, in one ngspice run.

    Bands run at fine 0 and 1023 in four transients (at BAND_STEPS steps a
    cycle, by default a share of STEPS); each fine band runs every bit alone,
    every carry 2^k - 1 -> 2^k and code 0 again. Returns
    {"bands": (f0, f1), "fine": {band: ({code: f}, lsb)}, "c640": segments, "codes640": codes,
    "resolution": LSB}.
    """
    def estimate(code, v=None):
        band, fine = code
        lo = np.interp(band, START_BANDS, [f_at[(b, 0)] for b in START_BANDS])
        hi = np.interp(band, START_BANDS, [f_at[(b, 1023)] for b in START_BANDS])
        return lo + (hi - lo) * fine / 1023

    if band_steps is None:
        band_steps = round(steps * BAND_STEP_SHARE)
    b640, fi640 = code_640(f_at)
    lo_c, hi_c = max(0, fi640 - 128), min(1023, fi640 + 128)
    runs = []
    for group in range(4):
        codes = [(b, fi) for b in range(8 * group, 8 * group + 8) for fi in (0, 1023)]
        runs.append((f"bands{group}", plan(codes, estimate, BAND_SETTLE), BAND_CYCLES, band_steps))
    for band in FINE_BANDS:
        codes = [(band, c) for c in FINE_CODES] + [(band, FINE_CODES[0])]
        runs.append((f"fine_b{band}", plan(codes, estimate, FINE_SETTLE, FINE_CYCLES), FINE_CYCLES, steps))
    codes640 = [(b640, fi640), (b640, lo_c), (b640, hi_c)]
    runs.append(("c640", plan(codes640, estimate, FINE_SETTLE, C640_CYCLES), C640_CYCLES, steps))
    print(f"blocks: DCO band, fine and 640 MHz sweeps, {sum(len(r[1]) for r in runs)} codes, "
          f"T/{steps} (bands T/{band_steps})", file=sys.stderr, flush=True)

    # stretch the time-out with the finer of the two steps
    slower = max(1.0, steps / dcosim.STEPS_PER_CYCLE, band_steps / (dcosim.STEPS_PER_CYCLE * BAND_STEP_SHARE))
    dcosim.run_sweeps("sweeps", runs, vdd, minutes=40 * slower)

    f0, f1 = np.zeros(32), np.zeros(32)
    for _, segs, *_ in runs[:4]:
        for seg in segs:
            (f0 if seg["code"][1] == 0 else f1)[seg["code"][0]] = seg["f"]
    fine, resolution = {}, 0.0
    for band, (_, segs, *_) in zip(FINE_BANDS, runs[4:9]):
        fr = {seg["code"][1]: seg["f"] for seg in segs[:-1]}
        lsb = (fr[1023] - fr[0]) / 1023
        resolution = max(resolution, abs(segs[-1]["f"] - segs[0]["f"]) / lsb)
        fine[band] = (fr, lsb)
    if resolution > RESOLUTION_LSB:
        sr.fail(f"one code measured twice differs by {resolution:.3f} LSB (> {RESOLUTION_LSB}): "
                "the fine steps cannot be resolved")
    return {"bands": (f0, f1), "fine": fine, "c640": runs[9][1], "codes640": codes640,
            "resolution": resolution}


def fine_steps(fine):
    """Steps at every bit alone and every carry of the fine bands, in LSB of their band.

    Returns (worst DNL, wrong-sign steps, largest step in % of the frequency,
    {(band, code): step}, {(band, bit): worth}).
    """
    worst_dnl, negative, largest_pct, step_lsb, bit_lsb = 0.0, 0, 0.0, {}, {}
    for band, (fr, lsb) in fine.items():
        for lo, hi in zip(FINE_CODES[:-1], FINE_CODES[1:]):
            if hi != lo + 1:
                continue
            step = fr[hi] - fr[lo]
            step_lsb[(band, hi)] = step / lsb
            worst_dnl = max(worst_dnl, abs(step / lsb - 1))
            negative += step < 0
            largest_pct = max(largest_pct, abs(step) / fr[lo] * 100)
        for k in range(10):
            bit_lsb[(band, k)] = (fr[1 << k] - fr[0]) / lsb
    return worst_dnl, negative, largest_pct, step_lsb, bit_lsb


def floor_codes(fine):
    """Fine codes of band 0 below F_FALLBACK_LOW, on its measured fine curve."""
    fr0, _ = fine[0]
    curve = np.interp(np.arange(1024), FINE_CODES, [fr0[c] for c in FINE_CODES])
    return int(np.count_nonzero(curve < F_FALLBACK_LOW))
