"""Ring DCO, placed edge by edge."""
import functools

import numpy as np

from model.fit import FINE_BITS, FINE_MAX

CARRY_LOW, CARRY_HIGH = 511, 512
F_JITTER_HZ = 640e6           # the fit's random period jitter is given at this code


def fine_worths(fit, band):
    """w_k(band), Hz: the single-bit worths f(band, 2^k) - f(band, 0), interpolated in band.

    Each bit's worth is interpolated as a fraction of its band's span, so the
    band table holds at both ends of every band.
    """
    table = np.asarray(fit["bit_hz"], dtype=float)
    spans = [fit["f_fine1023_hz"][b] - fit["f_fine0_hz"][b] for b in fit["bit_bands"]]
    fraction = table / np.asarray(spans)[:, None]
    span = fit["f_fine1023_hz"][band] - fit["f_fine0_hz"][band]
    return span * np.array([np.interp(band, fit["bit_bands"], fraction[:, k]) for k in range(FINE_BITS)])


def fine_curve(fit, band):
    """Codes and offsets, Hz, of the measured points of one band's fine curve."""
    codes = np.array([0] + [1 << k for k in range(FINE_BITS)] + [FINE_MAX], dtype=float)
    offsets = np.concatenate(([0.0], fine_worths(fit, band),
                              [fit["f_fine1023_hz"][band] - fit["f_fine0_hz"][band]]))
    if np.any(np.diff(offsets) <= 0):
        raise ValueError(f"band {band}: the fine curve through the single-bit worths is not monotonic")
    return codes, offsets


def frequency(fit, band, fine):
    """f(band, fine), linear in the code between 0, each single bit alone and 1023.

    The fine units are replicated, so the frequency is a function of the code
    value, and it is compressive: the single-bit worths, each measured alone from
    code 0, add up to more than the span. Adding them would put a wrong-sign
    step of tens of LSB at the major carry, which the DCO does not have, so the
    curve is drawn through the measured codes instead. The DNL of the low bits
    (within 2 LSB by dco_tune) is left out.
    """
    codes, offsets = fine_curve(fit, band)
    return fit["f_fine0_hz"][band] + float(np.interp(int(fine), codes, offsets))


def fine_gain(fit, band, fine):
    """The local fine gain at a code, Hz a code, over 64 codes around it."""
    low, high = max(0, int(fine) - 32), min(FINE_MAX, int(fine) + 32)
    return (frequency(fit, band, high) - frequency(fit, band, low)) / (high - low)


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
    """The (band, fine) nearest f_hz, in the band that holds it nearest mid-range."""
    best = None
    for band in range(32):
        low, high = fit["f_fine0_hz"][band], fit["f_fine1023_hz"][band]
        if low <= f_hz <= high:
            middle = abs((f_hz - low) / (high - low) - 0.5)
            if best is None or middle < best[0]:
                best = (middle, band)
    if best is None:
        raise ValueError(f"no band holds {f_hz / 1e6:.1f} MHz")
    band = best[1]
    codes, offsets = fine_curve(fit, band)
    f_all = fit["f_fine0_hz"][band] + np.interp(np.arange(FINE_MAX + 1), codes, offsets)
    fine = int(np.argmin(np.abs(f_all - f_hz)))
    return band, fine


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
