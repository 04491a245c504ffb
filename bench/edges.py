"""Edge times and periods from ngspice waveforms"""
import numpy as np


class EdgeError(Exception):
    """A waveform that cannot give the edges asked of it."""


def crossings(t, v, level=0.0, rising=True):
    """Times at which V crosses LEVEL in one direction.

    Each crossing is bracketed by the simulator's own points and placed on the
    cubic through the two points either side of it, so an edge with only two
    or three points on it is not read off a straight chord.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise EdgeError("waveform has fewer than four points or mismatched vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EdgeError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise EdgeError("time is not increasing")
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    out = np.empty(len(idx))
    for n, i in enumerate(idx):
        t0, t1, v0, v1 = t[i], t[i + 1], v[i], v[i + 1]
        chord = t0 - v0 * (t1 - t0) / (v1 - v0)
        out[n] = chord
        if i < 1 or i + 2 >= len(t):
            continue
        # refine on the cubic through four points, scaled to the bracket
        span = t1 - t0
        x = (t[i - 1:i + 3] - t0) / span
        coef = np.polyfit(x, v[i - 1:i + 3], 3)
        roots = np.roots(coef)
        good = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        if len(good) == 1:
            out[n] = t0 + good[0] * span
    return out


def period(edges, first=0, count=None):
    """Mean period over edges[first:first + count + 1], by a least-squares line.

    Returns (period, residual rms). A line through every edge weighs the
    simulator's scatter of single edges less than the first and last alone.
    """
    edges = np.asarray(edges, dtype=float)
    sel = edges[first:] if count is None else edges[first:first + count + 1]
    if count is not None and len(sel) < count + 1:
        raise EdgeError(f"{len(sel)} edges where {count + 1} were needed")
    if len(sel) < 2:
        raise EdgeError("fewer than two edges")
    n = np.arange(len(sel))
    slope, icept = np.polyfit(n, sel, 1)
    resid = sel - (icept + slope * n)
    if slope <= 0:
        raise EdgeError("edges are not increasing")
    return float(slope), float(np.sqrt(np.mean(resid ** 2)))


def window_period(edges, t_change, settle, count, t_end=None):
    """Period of the ring after a code change at T_CHANGE.

    The first edge after the change ends a cycle that straddles it; SETTLE
    whole cycles are then dropped and COUNT measured. Fails when the window
    (up to T_END) holds too few edges.
    """
    edges = np.asarray(edges, dtype=float)
    sel = edges[edges > t_change]
    if t_end is not None:
        sel = sel[sel < t_end]
    need = settle + count + 1
    if len(sel) < need:
        raise EdgeError(f"window from {t_change * 1e9:.3f} ns holds {len(sel)} edges, {need} needed")
    return period(sel, settle, count)
