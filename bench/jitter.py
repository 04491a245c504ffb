"""Random jitter from impulse sensitivity and device noise"""
import numpy as np

BOLTZMANN = 1.380649e-23


class JitterError(Exception):
    """Data that cannot give the estimate asked of it."""


def kick_pulse(t_center, charge, width=10e-12):
    """PWL points of a triangular current pulse of area CHARGE centred on T_CENTER."""
    peak = 2.0 * charge / width
    return [(t_center - width / 2, 0.0), (t_center, peak), (t_center + width / 2, 0.0)]


def pwl_text(pulses):
    """One PWL source value from several pulses, zero between them."""
    points = [(0.0, 0.0)]
    for pulse in sorted(pulses):
        if pulse[0][0] <= points[-1][0]:
            raise JitterError("kick pulses overlap or start at zero")
        points += pulse
    return "PWL(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def edge_shifts(windows, kicks):
    """Permanent edge shift caused by each kick, from one kicked run.

    WINDOWS: (start, mean edge time, mean cycle index) of the common-phase
    windows (ringnoise.common_windows), each one period long and none holding
    a kick. Every window is modelled as a + n T + (the shifts of the kicks
    before it). Returns (shifts, period, residual rms).
    """
    kicks = np.asarray(kicks, dtype=float)
    starts = np.array([w[0] for w in windows])
    if len(kicks) == 0 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kicks must be given in increasing time")
    if np.sum(starts < kicks[0]) < 2:
        raise JitterError("fewer than two windows before the first kick")
    bounds = np.append(kicks, np.inf)
    for j in range(len(kicks)):
        if not np.any((starts > bounds[j]) & (starts < bounds[j + 1])):
            raise JitterError(f"no window between kick {j} and the next")
    a = np.column_stack([np.ones(len(windows)), [w[2] for w in windows],
                         (starts[:, None] > kicks[None, :]).astype(float)])
    b = np.array([w[1] for w in windows])
    solution, _, rank, _ = np.linalg.lstsq(a, b, rcond=None)
    if rank < a.shape[1]:
        raise JitterError("the windows cannot tell the kicks apart")
    resid = b - a @ solution
    return solution[2:], float(solution[1]), float(np.sqrt(np.mean(resid ** 2)))


def kick_phases(kicks, shifts, origin, period):
    """Phase (0..1) of the ring at each kick, the ring's edges moved by the kicks before it."""
    kicks = np.asarray(kicks, dtype=float)
    moved = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    return np.mod((kicks - origin - moved) / period, 1.0)


def cycle_integral(phases, values, period):
    """Integral over one period of a periodic function known at PHASES (0..1), trapezoids."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) < 3 or phases.shape != values.shape:
        raise JitterError("need three or more samples of the cycle")
    if np.any((phases < 0) | (phases >= 1)):
        raise JitterError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 1.0)
    y = np.append(values[order], values[order][0])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)) * period)


def white_period_variance(phases, sensitivity, noise, period, nodes):
    """sigma_T^2 = sum over nodes of the integral of h^2 S / 2 over one cycle.

    PHASES, SENSITIVITY (h, s/C) and NOISE (S, single-sided white current
    noise, A^2/Hz) are samples of the common function of NODES equivalent
    nodes, each phase already turned into the first node's frame.
    """
    h = np.asarray(sensitivity, dtype=float)
    s = np.asarray(noise, dtype=float)
    if np.any(s < 0):
        raise JitterError("negative noise density")
    return nodes * cycle_integral(phases, h ** 2 * s / 2.0, period)


def flicker_gain(phases, sensitivity, flicker, period, nodes):
    """G of the fractional-frequency noise G/f from 1/f current noise A/f.

    Sources at different instants of the cycle are taken as one source whose
    sensitivity never changes sign (|h|), so the estimate is an upper bound:
    G = nodes * ((1/T) * integral of |h| sqrt(A) over one cycle)^2.
    """
    a = np.asarray(flicker, dtype=float)
    if np.any(a < 0):
        raise JitterError("negative flicker coefficient")
    gamma = cycle_integral(phases, np.abs(sensitivity) * np.sqrt(a), period) / period
    return nodes * gamma ** 2


def interval_variance(frequency_noise, tau, f_corner=0.0, f_low=1.0, f_high=1e13, points=6000):
    """Variance of x(t + tau) - x(t) for fractional-frequency noise S_y(f), single-sided.

    var = integral of S_y(f) / (2 pi f)^2 * 4 sin^2(pi f tau) * HP(f) df, with
    HP = f^2 / (f^2 + f_corner^2) standing for a loop that tracks below its
    bandwidth F_CORNER. Integrated on a logarithmic grid.
    """
    lnf = np.linspace(np.log(f_low), np.log(f_high), points)
    f = np.exp(lnf)
    hp = f ** 2 / (f ** 2 + f_corner ** 2) if f_corner > 0 else np.ones_like(f)
    integrand = frequency_noise(f) / (2 * np.pi * f) ** 2 * 4 * np.sin(np.pi * f * tau) ** 2 * hp * f
    return float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(lnf)))


def fit_noise(freq, density):
    """White level B and flicker coefficient A of S(f) = A / f + B, A^2/Hz and A^2.

    DENSITY is the single-sided current noise in A/sqrt(Hz) (ngspice's
    onoise through a 1 ohm transresistance). Fitted in relative error, so
    every decade weighs alike.
    """
    freq = np.asarray(freq, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    if len(freq) < 3 or freq.shape != s.shape or np.any(~np.isfinite(s)) or np.any(s <= 0):
        raise JitterError("noise spectrum missing, short or not positive")
    design = np.column_stack([1 / freq, np.ones_like(freq)]) / s[:, None]
    (a, b), *_ = np.linalg.lstsq(design, np.ones_like(s), rcond=None)
    if b <= 0:
        raise JitterError("noise spectrum has no white floor in the band")
    return max(a, 0.0), b
