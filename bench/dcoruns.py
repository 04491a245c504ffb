"""Ring DCO runs at stepped codes"""
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import spicerun as sr  # noqa: E402

DECKS = Path(__file__).resolve().parent / "blocks"
T_EN = 0.2e-9           # en rises here
EDGE = 50e-12           # code and enable edges
SUPPLY_EDGE = 200e-12   # supply steps, and every input edge at the same instant
D_IN = 0.3e-9           # a code change reaches the ring within this
MARGIN = 0.04           # window over its estimated length
BAND_STRETCH = 0.3      # the cycle across a large band step runs up to this much long (15 -> 16: 25 %)
MIN_RUN = 6             # codes; a smaller run joins the faster run before it
WARMUP = 4              # cycles after en before the first window, a band-table code (ss_hot: 0.9 % off after 2)
WARMUP_FINE = 6         # the same where a run starts on a finer measurement

# Start-up windows are sized from this prior: f(band, fine) at tt in MHz and
# each corner's speed against tt (architecture, DCO range). A corner off the
# prior by more than SPREAD makes the bench fail with a message, not guess.
PRIOR_MHZ = (200.0, 23.0, 150.0)   # f(0, 0), a band, the whole fine range
PRIOR_SPEED = {"tt": 1.0, "ss_hot": 0.6, "ff_cold": 1.25}
SPREAD = 1.35


@dataclass
class Segment:
    band: int
    fine: int
    vdd: float
    settle: int = 0
    count: int = 1
    period_est: float = 0.0
    tag: str = ""
    late9: float = 0.0
    period_max: float = 0.0     # the longest period the code may have, for its window
    period: float = float("nan")
    first: int = -1
    used: object = None
    t_change: float = 0.0
    scatter: float = float("nan")
    last_dropped: float = float("nan")


def prior_hz(band, fine, corner_name):
    f0, step, span = PRIOR_MHZ
    return (f0 + step * band + span * fine / 1023.0) * 1e6 * PRIOR_SPEED.get(corner_name, 1.0)


def level(code_value, bit):
    return (code_value >> bit) & 1


def _pwl(points):
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"PWL({body})"


def sources(segments, starts):
    """PWL text for the supply, the enable and the fifteen code inputs."""
    vdd0 = segments[0].vdd
    changes = list(zip(starts[1:], segments[:-1], segments[1:]))

    def wave(value_of, late=lambda s: 0.0):
        pts = [(0.0, value_of(segments[0]))]
        for t0, old, new in changes:
            a, b = value_of(old), value_of(new)
            if a == b:
                continue
            edge = SUPPLY_EDGE if old.vdd != new.vdd else EDGE
            pts += [(t0 + late(new), a), (t0 + late(new) + edge, b)]
        return pts

    supply = _pwl(wave(lambda s: s.vdd))
    enable = [(0.0, 0.0), (T_EN, 0.0), (T_EN + EDGE, vdd0)]
    for t0, old, new in changes:
        if old.vdd != new.vdd:
            enable += [(t0, old.vdd), (t0 + SUPPLY_EDGE, new.vdd)]
    lines = []
    for name, width, pick in (("band", 5, lambda s: s.band), ("fine", 10, lambda s: s.fine)):
        for k in range(width):
            late = (lambda s: s.late9) if name == "fine" and k == 9 else (lambda s: 0.0)
            pts = wave(lambda s, k=k, pick=pick: s.vdd * level(pick(s), k), late)
            lines += [f"V{name}{k} {name}{k}_src 0 {_pwl(pts)}",
                      f"R{name}{k} {name}{k}_src {name}{k} 2k",
                      f"C{name}{k} {name}{k} 0 20f"]
    return supply, _pwl(enable), "\n".join(lines)


def layout(segments, warmup=WARMUP):
    """Start time of each segment and the run's end.

    A window holds the cycle that straddles the change (at the slower of the
    two codes), the settling cycles and the measured ones.
    """
    starts, t = [], 0.0
    for j, s in enumerate(segments):
        starts.append(0.0 if j == 0 else t)
        if j == 0:
            t = T_EN + warmup * s.period_est
            partial = s.period_est
        else:
            partial = max(s.period_est, segments[j - 1].period_est)
            if settle_after(segments[j - 1], s) >= 2:
                partial *= 1 + BAND_STRETCH
        longest = max(s.period_est, s.period_max)
        t += D_IN + (partial + (s.settle + s.count) * longest) * (1 + MARGIN)
    return starts, t


def settle_after(previous, segment):
    """Whole cycles to drop after the step from PREVIOUS to SEGMENT.

    A band step that turns band bit 4 off runs fast for three cycles at tt
    (23/1023 -> 15/1023: +42 %, +39 %, +17 %, then 0.5 % in the fourth), since
    the enables of the bit's 144 units fall slowly; turning bit 3 off is 0.3 %
    off in its second cycle. Any other step that flips three or more band bits
    is up to 1 % off in its first cycle and 0.05 % in its second, and a single
    band bit, a supply step or a fine step of 32 LSB or more settles in one
    cycle. A step of the whole fine range settled in its first cycle at tt
    (band 15) and keeps three for margin.
    """
    flipped = previous.band ^ segment.band
    fine = abs(segment.fine - previous.fine)
    if flipped & 0b11000:
        return 5
    if fine >= 512:
        return 3
    if bin(flipped).count("1") >= 3:
        return 2
    if flipped or previous.vdd != segment.vdd or fine >= 32:
        return 1
    return 0


def run(name, segments, steps_per_cycle, reltol, warmup=None, tmax=None, trtol=7):
    """One transient over SEGMENTS; fills in each segment's period. Returns run seconds."""
    if warmup is None:
        warmup = WARMUP if segments[0].tag == "band" else WARMUP_FINE
    starts, t_end = layout(segments, warmup)
    if tmax is None:
        tmax = min(s.period_est for s in segments) / steps_per_cycle
    supply, enable, codes = sources(segments, starts)
    text = Template((DECKS / "dco_codes.sp").read_text()).substitute(
        title=name, header=sr.env("HEADER"), netlist=sr.env("NETLIST"), supply=supply,
        enable=enable, codes=codes, reltol=f"{reltol:g}", trtol=f"{trtol:g}", tmax=f"{tmax:.4e}",
        tstop=f"{t_end:.6e}", data=f"{name}.dat")
    began = time.time()
    sr.run(name, text, minutes=20)
    seconds = time.time() - began
    t, (ph0, ph4) = sr.read_wrdata(Path(sr.env("DIR")) / f"{name}.dat", 2)
    try:
        rises = edges.crossings(t, ph0 - ph4, 0.0, rising=True)
    except edges.EdgeError as err:
        sr.fail(f"{name}: {err}")
    for j, s in enumerate(segments):
        t0 = (T_EN + warmup * s.period_est) if j == 0 else starts[j] + D_IN
        t1 = starts[j + 1] if j + 1 < len(segments) else t_end
        try:
            s.period, s.scatter = edges.window_period(rises, t0, s.settle, s.count, t1)
            inside = np.nonzero((rises > t0) & (rises < t1))[0]
            s.first = int(inside[s.settle])
            s.used = rises[s.first:s.first + s.count + 1]
            if s.settle:
                s.last_dropped = (rises[s.first] - rises[s.first - 1]) / s.period - 1
            s.t_change = starts[j]
        except edges.EdgeError as err:
            sr.fail(f"{name}: band {s.band} fine {s.fine} at {s.vdd:g} V: {err} "
                    f"(estimate {1e-6 / s.period_est:.1f} MHz)")
    print(f"  {name}: {len(segments)} codes, {t_end * 1e9:.1f} ns, tmax {tmax * 1e12:.2f} ps, "
          f"{seconds:.0f} s", file=sys.stderr, flush=True)
    return seconds


def pack(blocks, ratio):
    """Blocks of segments into runs, each run's frequencies within RATIO of its fastest.

    A block (a list of segments) stays whole in one run. Blocks of one segment
    go first in their run, fine 0 before fine 1023 and each in band order, so
    most steps are one band; the settling of every segment then follows from
    its predecessor.
    """
    def fmax(block):
        return max(1 / s.period_est for s in block)

    def fmin(block):
        return min(1 / s.period_est for s in block)

    runs = []
    for block in sorted(blocks, key=fmax, reverse=True):
        for r in runs:
            if fmin(block) * ratio >= r["fmax"]:
                r["blocks"].append(block)
                break
        else:
            runs.append({"fmax": fmax(block), "blocks": [block]})
    for j in range(len(runs) - 1, 0, -1):
        if sum(len(b) for b in runs[j]["blocks"]) < MIN_RUN:
            runs[j - 1]["blocks"] += runs.pop(j)["blocks"]
    out = []
    for r in runs:
        single = sorted((b for b in r["blocks"] if len(b) == 1), key=lambda b: (b[0].fine, b[0].band))
        multi = [b for b in r["blocks"] if len(b) > 1]
        segments = [s for b in single + multi for s in b]
        for previous, segment in zip(segments[:-1], segments[1:]):
            segment.settle = max(segment.settle, settle_after(previous, segment))
        out.append(segments)
    return out


def interp_period(table, band, fine):
    """Period estimate from a table {(band, fine): period} at fine 0 and 1023 of some bands."""
    bands = sorted({b for b, _ in table})
    f0 = np.interp(band, bands, [1 / table[(b, 0)] for b in bands])
    f1 = np.interp(band, bands, [1 / table[(b, 1023)] for b in bands])
    return 1.0 / (f0 + (f1 - f0) * fine / 1023.0)


def edge_shift(before, after):
    """Shift of the ring's edges (later is positive) across the change into AFTER.

    Lines through the measured edges of both segments give the ring's phase
    at the change; the edge count between them is exact, so the jump in phase
    is read without a reference run.
    """
    n = np.arange(len(before.used))
    slope_b, icept_b = np.polyfit(n, before.used, 1)
    n = np.arange(len(after.used))
    slope_a, icept_b_a = np.polyfit(n, after.used, 1)
    phase_before = (after.t_change - icept_b) / slope_b
    phase_after = (after.t_change - icept_b_a) / slope_a + (after.first - before.first)
    return -(phase_after - phase_before) * slope_a
