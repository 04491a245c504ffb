"""Ring DCO, placed edge by edge."""
import functools

import numpy as np

from model.fit import FINE_BITS, FINE_MAX, FitError, measured_bands

CARRY_LOW, CARRY_HIGH = 511, 512
F_JITTER_HZ = 640e6           # the fit's random period jitter is given at this code


def band_ends(fit, band):
    """f(band, 0) and f(band, 1023), Hz; a band the fit does not hold fails."""
    held = measured_bands(fit)
    if band not in held:
        raise FitError(f"band {band} is not in this fit, which holds bands {held[0]} to {held[-1]}")
    return fit["f_fine0_hz"][band], fit["f_fine1023_hz"][band]


def in_band(fit, band, table):
    """Offsets of the bit bands' rows (Hz) carried to band as fractions of each band's span."""
    spans = np.array([fit["f_fine1023_hz"][b] - fit["f_fine0_hz"][b] for b in fit["bit_bands"]])
    fraction = np.asarray(table, dtype=float) / spans[:, None]
    low, high = band_ends(fit, band)
    return (high - low) * np.array([np.interp(band, fit["bit_bands"], column) for column in fraction.T])


def fine_worths(fit, band):
    """w_k(band), Hz: the single-bit worths f(band, 2^k) - f(band, 0), interpolated in band."""
    return in_band(fit, band, fit["bit_hz"])


def fine_offsets(fit, band):
    """f(band, code) - f(band, 0) for every code, Hz.

    The fine units are replicated, so the frequency is a function of the code
    value, built as the sum of each set bit's measured worth w_k, with the
    compression that the carry codes 2^k - 1 measure. With F(0) = 0 and m the
    top set bit of a code, r the rest,

        F(2^m + r) = w_m + kappa_m F(r),   kappa_m = (F(2^(m+1) - 1) - w_m) / F(2^m - 1),

    so F is exact at 0, at every single bit, at every carry code and at 1023,
    and a bit whose units are dead or wired to the wrong enable shows in the
    model as the same step of the wrong sign at its carry. The low bits' own
    pattern is kept under each higher bit, scaled by kappa, as a ring's
    compression scales every unit's worth. Where the lower bits add up to
    under half an LSB (a broken bank), kappa is undefined, and that carry's
    compression is spread as a ramp over r instead, still exact at both ends.
    """
    low, high = band_ends(fit, band)
    worths = fine_worths(fit, band)
    full = np.concatenate(([worths[0]], in_band(fit, band, fit["carry_hz"]), [high - low]))
    lsb = (high - low) / FINE_MAX
    offsets = np.zeros(FINE_MAX + 1)
    offsets[1] = worths[0]
    for m in range(1, FINE_BITS):
        size = 1 << m
        below = offsets[:size]
        if abs(full[m - 1]) >= 0.5 * lsb:
            kappa = (full[m] - worths[m]) / full[m - 1]
            offsets[size:2 * size] = worths[m] + kappa * below
        else:
            excess = full[m] - worths[m] - full[m - 1]
            offsets[size:2 * size] = worths[m] + below + excess * np.arange(size) / (size - 1)
    return offsets


def frequency(fit, band, fine):
    """f(band, fine), Hz, from the band's fine 0 and the code's offset (fine_offsets)."""
    return band_ends(fit, band)[0] + float(fine_offsets(fit, band)[int(fine)])


def fine_gain(fit, band, fine):
    """The local fine gain at a code, Hz a code, over 64 codes around it."""
    low, high = max(0, int(fine) - 32), min(FINE_MAX, int(fine) + 32)
    offsets = fine_offsets(fit, band)
    return (offsets[high] - offsets[low]) / (high - low)


def supply_sensitivity(fit, f_hz):
    """dT/T for a supply step of supply_dv, interpolated linearly in frequency between supply_codes."""
    f_codes = np.array([frequency(fit, b, c) for b, c in fit["supply_codes"]])
    order = np.argsort(f_codes)
    return float(np.interp(f_hz, f_codes[order], np.asarray(fit["supply_dt_frac"])[order]))


def code_table(fit):
    """Cached (band, fine) -> (T at vdd, dT/T per volt of supply) for one fit."""
    @functools.lru_cache(maxsize=None)
    def lookup(band, fine):
        f = frequency(fit, band, fine)
        return 1.0 / f, supply_sensitivity(fit, f) / fit["supply_dv"]
    return lookup


def code_for(fit, f_hz):
    """The (band, fine) nearest f_hz, in the band that holds it nearest mid-range.

    A band holds f_hz when some code of it runs at least as fast and some code
    no faster, so a fine curve with a gap or a step back is searched whole.
    """
    best = None
    for band in measured_bands(fit):
        low, high = band_ends(fit, band)
        f_all = low + fine_offsets(fit, band)
        if f_all.min() <= f_hz <= f_all.max():
            middle = abs((f_hz - low) / (high - low) - 0.5)
            if best is None or middle < best[0]:
                best = (middle, band, int(np.argmin(np.abs(f_all - f_hz))))
    if best is None:
        raise ValueError(f"no band holds {f_hz / 1e6:.1f} MHz")
    return best[1], best[2]


def supply_pwl(points):
    """v(t) for a piecewise-linear supply [(t, v), ...], held flat outside its points."""
    times, volts = (np.asarray(x, dtype=float) for x in zip(*points))
    if np.any(np.diff(times) < 0):
        raise ValueError("supply points must be in time order")
    return lambda t: float(np.interp(t, times, volts))


class Dco:
    """DCO phase: rising edges of ph0 placed one period at a time.

    T_k = T(code) (1 + s (v(t_k) - vdd)) / (1 + x) + dt_random + dt_carry, with the
    code the code register holds over the period (piecewise where it changes
    inside one), v the supply at the period's start, x a frequency offset that
    cases may step, dt_random a seeded Gaussian (an estimate, from the fit's
    jitter) and dt_carry the code register's skew at the fine code's major carry
    times the DCO's edge shift a ps of skew.
    """

    def __init__(self, fit, supply, band, fine, seed=1, jitter=True, carry=True, t0=0.0):
        self.fit, self.supply = fit, supply
        self.lookup = code_table(fit)
        self.rng = np.random.default_rng(seed)
        jitter_fit = fit.get("jitter") if jitter else None
        self.sigma_640 = 1e-12 * jitter_fit["dco_period_rms_ps"] if jitter_fit else 0.0
        self.carry_shift = 1e-12 * fit["carry_ps_per_ps"] * fit["codereg_skew_ps"] if carry else 0.0
        self.segments = [(t0, band, fine, 0.0)]   # (start, band, fine, offset x), in time order
        self.edges = [t0]                         # ph0 rising edges placed so far
        self.count = 0                            # edges dropped before edges[0]
        self.carries = 0
        self.kick = 0.0
        self.random_shifts = []                   # (edge time, random part of its period)
        self.carry_shifts = []                    # (edge time, carry shift of its period)

    def shift(self, dt):
        """Move the next edge placed, and every later one, by dt (a phase step)."""
        self.kick += dt

    def change(self, t, band=None, fine=None, offset=None):
        """From t on, run this code (or keep it) with this frequency offset (or keep it)."""
        if t < self.segments[-1][0] or t < self.edges[-1]:
            raise ValueError("changes must come in time order, after the edges placed")
        _, last_band, last_fine, last_offset = self.segments[-1]
        self.segments.append((t, last_band if band is None else int(band),
                              last_fine if fine is None else int(fine),
                              last_offset if offset is None else float(offset)))

    def set_code(self, t, band, fine):
        """The code register's outputs change at t (its clock edge plus clock-to-output)."""
        self.change(t, band, fine)

    def segment_at(self, t):
        for segment in reversed(self.segments):
            if segment[0] <= t:
                return segment
        return self.segments[0]

    def next_edge(self):
        """The time of the edge after the last one placed."""
        t = self.edges[-1]
        v = self.supply(t)
        remaining, shift = 1.0, 0.0
        _, band, fine, offset = self.segment_at(t)

        # Accumulate phase over the segments of this period
        for start, new_band, new_fine, new_offset in [s for s in self.segments if s[0] > t]:
            period = self.period(band, fine, v, offset)
            if t + remaining * period <= start:
                break
            remaining -= (start - t) / period
            if (fine <= CARRY_LOW) != (new_fine <= CARRY_LOW) and band == new_band:
                shift += self.carry_shift if new_fine >= CARRY_HIGH else -self.carry_shift
                self.carries += 1
            t, band, fine, offset = start, new_band, new_fine, new_offset
        period = self.period(band, fine, v, offset)
        t_edge = t + remaining * period + shift + self.kick
        self.kick = 0.0
        if shift:
            self.carry_shifts.append((t_edge, shift))

        # Random period jitter, white, scaled as sqrt(T) from the 640 MHz code
        if self.sigma_640:
            random = self.sigma_640 * np.sqrt(period * F_JITTER_HZ) * self.rng.standard_normal()
            t_edge += random
            self.random_shifts.append((t_edge, random))
        return t_edge

    def period(self, band, fine, v, offset=0.0):
        period, per_volt = self.lookup(band, fine)
        return period * (1.0 + per_volt * (v - self.fit["vdd"])) / (1.0 + offset)

    def run_until(self, t_stop):
        """Place every edge up to the first one after t_stop; the code must be known to t_stop."""
        while self.edges[-1] <= t_stop:
            self.edges.append(self.next_edge())

    def phase_at(self, t):
        """DCO phase in cycles at time t, linear between the edges around it."""
        self.run_until(t)
        edges = self.edges
        k = len(edges) - 2
        while edges[k] > t:
            k -= 1
        return self.count + k + (t - edges[k]) / (edges[k + 1] - edges[k])

    def forget(self, t):
        """Drop edges and segments before t, keeping the counts (long runs stay small)."""
        keep = max(0, len([e for e in self.edges if e < t]) - 1)
        self.count += keep
        del self.edges[:keep]
        while len(self.segments) > 1 and self.segments[1][0] <= t:
            self.segments.pop(0)
