"""Loop figures from the model's DCO edges."""
import numpy as np
from scipy.optimize import brentq


class MeasureError(ValueError):
    pass


def series(values, name, length=None):
    """A finite 1-D float array, or MeasureError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers") from error
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: expected a non-empty series of finite numbers")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: expected {length} values, got {array.size}")
    return array


def cycle_frequency(t_ref, phase):
    """f[n] = (phi[n] - phi[n-1]) / (t[n] - t[n-1]): the DCO's cycles over each reference cycle."""
    t_ref, phase = series(t_ref, "t_ref"), series(phase, "phase", len(t_ref))
    if np.any(np.diff(t_ref) <= 0):
        raise MeasureError("t_ref: reference edges must rise in time")
    return np.diff(phase) / np.diff(t_ref)


def held_from(ok):
    """Index of the first element from which ok holds to the end, or None."""
    ok = np.asarray(ok, dtype=bool)
    if ok.size == 0 or not ok[-1]:
        return None
    bad = np.flatnonzero(~ok)
    return int(bad[-1]) + 1 if bad.size else 0


def lock_time(t_end, f, f_target, lock, t_release, tolerance=0.0025):
    """Time from reset release until the loop is locked for good.

    Locked for good: from that reference cycle to the end of the run, every
    cycle's frequency (from the DCO's edges) is within tolerance of f_target and
    the lock flag is asserted. t_end[n] is the end of cycle n. Raises when the
    run ends unlocked.
    """
    t_end = series(t_end, "t_end")
    f = series(f, "f", len(t_end))
    lock = series(lock, "lock", len(t_end))
    if f_target <= 0:
        raise MeasureError("f_target must be positive")
    in_band = np.abs(f / f_target - 1) <= tolerance
    first_freq, first_flag = held_from(in_band), held_from(lock > 0)
    if first_freq is None:
        raise MeasureError(f"frequency not within {100 * tolerance} % at the end of the run")
    if first_flag is None:
        raise MeasureError("lock flag not asserted at the end of the run")

    # A cycle counts from its start, the flag from the edge that set it
    t_start = t_end - np.diff(t_end, prepend=2 * t_end[0] - t_end[1])
    t_freq, t_flag = t_start[first_freq], t_end[first_flag]
    return max(t_freq, t_flag) - t_release, t_freq - t_release, t_flag - t_release


def transfer(h, f, f_ref):
    """|H(f)| = |sum_n h[n] exp(-j 2 pi f n / f_ref)|."""
    n = np.arange(len(h))
    return np.abs(np.exp(-2j * np.pi * np.outer(np.atleast_1d(f), n) / f_ref) @ h)


def impulse_response(f, steps, step_hz, length, ends=32, disturbance=False):
    """h[n] = s[n] - s[n-1], s the step response normalised to step_hz, averaged over the steps.

    f: frequency per reference cycle; steps: [(k, sign)], the first cycle that
    can see each step and the step's sign. s[n] = sign (f[k + n] - f_before) / step,
    f_before the mean of the ends cycles before k; the last ends cycles of each
    response are replaced by their mean, so the noise of single cycles at either
    end does not set the DC gain.

    disturbance: the step is in the DCO's own frequency, from cycle k exactly,
    and the loop removes it, so f follows 1 - T(z) and T's step response is 1 - s.
    """
    f = series(f, "f")
    if not steps or step_hz == 0:
        raise MeasureError("no step to measure")
    if not 0 < ends < length:
        raise MeasureError("ends must be shorter than the response")
    rows = []
    for k, sign in steps:
        if k < ends or k + length > len(f):
            raise MeasureError(f"step at cycle {k} leaves no room for {length} cycles")
        response = sign * (f[k:k + length] - np.mean(f[k - ends:k])) / step_hz
        if disturbance:
            response = 1 - response
        response[-ends:] = np.mean(response[-ends:])
        rows.append(np.diff(response, prepend=0.0))
    return np.mean(rows, axis=0)


def bandwidth(h, f_ref, points=4000):
    """First crossing of |H(f)| = 1/sqrt(2) from h, the loop's impulse response.

    Searched on a grid up to f_ref / 2, then refined between its two points.
    """
    h = series(h, "h")
    grid = np.linspace(0, f_ref / 2, points)
    gain = transfer(h, grid, f_ref)
    if abs(h.sum() - 1) > 0.2:
        raise MeasureError(f"DC gain {h.sum():.3f}: the response is not a unit step")
    below = np.flatnonzero(gain < 1 / np.sqrt(2))
    if below.size == 0:
        raise MeasureError("|H| stays above 1/sqrt(2) up to f_ref/2")
    k = below[0]
    return brentq(lambda x: transfer(h, x, f_ref)[0] - 1 / np.sqrt(2), grid[k - 1], grid[k])


def first_order_bandwidth(g, f_ref):
    """f_3dB of T(z) = g z^-1 / (1 - (1 - g) z^-1): (f_ref / 2 pi) arccos(1 - g^2 / (2 (1 - g)))."""
    return f_ref / (2 * np.pi) * np.arccos(1 - g * g / (2 * (1 - g)))


def recovery_time(t_end, f, f_target, t_event, tolerance=0.005):
    """Time after t_event until every later cycle's frequency is within tolerance of f_target.

    Interpolated linearly between the last cycle outside and the next one, on
    the cycles' end times. Zero when no cycle after the event leaves the band.
    Raises when the run ends outside it.
    """
    t_end = series(t_end, "t_end")
    f = series(f, "f", len(t_end))
    after = t_end > t_event
    if not np.any(after):
        raise MeasureError("no reference cycle after the event")
    error = np.abs(f[after] / f_target - 1)
    times = t_end[after]
    first = held_from(error <= tolerance)
    if first is None:
        raise MeasureError(f"frequency not back within {100 * tolerance} % by the end of the run")
    if first == 0:
        return 0.0
    e0, e1 = error[first - 1], error[first]
    t_cross = times[first - 1] + (e0 - tolerance) / (e0 - e1) * (times[first] - times[first - 1])
    return t_cross - t_event


def settling_cycles(f, f_target, tolerance=0.005):
    """Last crossing of +-tolerance by the per-cycle frequency error, in reference cycles.

    f[n] is cycle n + 1 counted from the start (cycle 1 ends one reference
    period after it), so a run inside the band from the first cycle settles in 0.
    """
    f = series(f, "f")
    error = np.abs(f / f_target - 1)
    first = held_from(error <= tolerance)
    if first is None:
        raise MeasureError(f"frequency not within {100 * tolerance} % at the end of the run")
    if first == 0:
        return 0.0
    e0, e1 = error[first - 1], error[first]
    return first + (e0 - tolerance) / (e0 - e1)


def overshoot_pct(t_end, f, f_target, t_event):
    """Highest one-cycle frequency over f_target after t_event, in %; 0 when never above."""
    t_end = series(t_end, "t_end")
    f = series(f, "f", len(t_end))
    after = f[t_end > t_event]
    if after.size == 0:
        raise MeasureError("no reference cycle after the event")
    return max(0.0, 100 * (after.max() / f_target - 1))


def period_rms(rises):
    """rms deviation of the periods between consecutive rising edges from their mean."""
    rises = series(rises, "rises")
    if rises.size < 3:
        raise MeasureError("period jitter needs at least three edges")
    periods = np.diff(rises)
    if np.any(periods <= 0):
        raise MeasureError("rising edges must rise in time")
    return float(np.std(periods))


def code_parts(fine, e, lag):
    """Split a locked fine-code sequence into Kp*e and the rest.

    fine[n] - mean = a * e[n - lag] + r[n], with a fitted by least squares:
    a * e is the TDC quantisation passed through Kp, r is the delta-sigma's
    dither with the integrator's slow wander. Returns (a, a * e, r).
    """
    fine = series(fine, "fine")
    e = series(e, "e", len(fine))
    if not 0 <= lag < len(fine) - 2:
        raise MeasureError("lag out of range")
    x = e[:len(e) - lag] - np.mean(e[:len(e) - lag])
    y = fine[lag:] - np.mean(fine[lag:])
    a = float(x @ y / (x @ x)) if x @ x > 0 else 0.0
    return a, a * x, y - a * x


def period_deviation(rises, t_ref, df_frac):
    """Output-period change from a per-reference-cycle fractional frequency change.

    Each output period [rises[j], rises[j+1]] is stretched by -T_j times the
    overlap-weighted mean of df_frac over the reference cycles it spans
    (cycle n lies between t_ref[n] and t_ref[n + 1]).
    """
    rises = series(rises, "rises")
    t_ref = series(t_ref, "t_ref")
    df_frac = series(df_frac, "df_frac", len(t_ref) - 1)
    start, stop = rises[:-1], rises[1:]
    overlap = np.clip(np.minimum(stop[:, None], t_ref[None, 1:])
                      - np.maximum(start[:, None], t_ref[None, :-1]), 0, None)
    covered = overlap.sum(axis=1)
    if np.any(covered < 0.999 * (stop - start)):
        raise MeasureError("output periods outside the reference cycles given")
    return -(overlap @ df_frac)


def shifts_per_period(rises, shifts):
    """Sum of the edge shifts [(t, dt), ...] that fall inside each output period.

    A shift at a DCO edge moves that edge and every later one, so it lengthens
    the output period (rises[j], rises[j + 1]] that holds it by dt.
    """
    rises = series(rises, "rises")
    if len(shifts) == 0:
        return np.zeros(len(rises) - 1)
    times, sizes = (np.asarray(x, dtype=float) for x in zip(*shifts))
    period = np.searchsorted(rises, times, side="left") - 1
    inside = (period >= 0) & (period < len(rises) - 1)
    return np.bincount(period[inside], weights=sizes[inside], minlength=len(rises) - 1)
