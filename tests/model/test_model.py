"""Known answers for the fit reader, the DCO, the TDC word and the divider."""
import copy
import json
import pathlib
import tempfile
import unittest

import numpy as np

from model import dco, fit as fits
from model.fit import FitError
from model.phase import decode, sample
from model.quad import Quad

FITS = pathlib.Path(__file__).resolve().parent.parent / "cases" / "fits"
COMPRESSION = 0.5             # exp(-0.5): the gain at 1023 is 0.61 of the gain at 0


def plain(code):
    """Fine units switched on by a code: bit k drives 2^k units."""
    return code


def bit8_on_bit7(code):
    """Units switched on when bit 8's units hang on bit 7's enable."""
    return (code & 0x7F) + (512 if code & 0x200 else 0) + (384 if code & 0x80 else 0)


def curve(span, units):
    """A compressive fine curve, Hz above fine 0, that reaches span at 1023 units."""
    return span * (1 - np.exp(-COMPRESSION * units / 1023)) / (1 - np.exp(-COMPRESSION))


def drawn(units_of=plain, compression=True):
    """The committed tt fit's band table, supply, timing and jitter, with its fine
    code measured off a known curve: units_of(code) units on a compressive or a
    linear ring."""
    fit = json.loads((FITS / "tt.json").read_text())
    fit["bit_hz"], fit["carry_codes"], fit["carry_hz"] = [], fits.CARRY_CODES, []
    for band in fit["bit_bands"]:
        span = fit["f_fine1023_hz"][band] - fit["f_fine0_hz"][band]
        offset = (lambda c: curve(span, units_of(c))) if compression else (lambda c: span * units_of(c) / 1023)
        fit["bit_hz"].append([offset(1 << k) for k in range(10)])
        fit["carry_hz"].append([offset(c) for c in fits.CARRY_CODES])
    return fits.check(fit)


def truth(fit, band, units_of=plain, compression=True):
    span = fit["f_fine1023_hz"][band] - fit["f_fine0_hz"][band]
    units = np.array([units_of(c) for c in range(1024)], dtype=float)
    return curve(span, units) if compression else span * units / 1023


def measured_codes():
    return sorted({0, 1023, *fits.CARRY_CODES, *(1 << k for k in range(10))})


def one_band(fit, band):
    """fit cut down to one measured band, as the fine_loop bench writes it."""
    row = fit["bit_bands"].index(band)
    cut = copy.deepcopy(fit)
    for name in ("f_fine0_hz", "f_fine1023_hz"):
        cut[name] = [f if b == band else None for b, f in enumerate(fit[name])]
    cut["bit_bands"], cut["bit_hz"], cut["carry_hz"] = [band], [fit["bit_hz"][row]], [fit["carry_hz"][row]]
    cut["supply_codes"], cut["supply_dt_frac"] = [[band, 474]], [0.0]
    return fits.check(cut)


def tt():
    return drawn()


def flat(fit):
    return dco.supply_pwl([(0.0, fit["vdd"])])


class Fit(unittest.TestCase):
    def test_committed_fits_load(self):
        for corner in ("tt", "ss_hot", "ff_cold"):
            self.assertEqual(fits.load(FITS / f"{corner}.json")["corner"], corner)
        self.assertIn("jitter", fits.load(FITS / "tt.json"))

    def test_missing_or_garbled_field_fails(self):
        good = tt()
        cases = [("f_fine0_hz", None), ("bit_hz", [[1.0] * 10] * 4), ("supply_dv", "0.09"),
                 ("ref_hz", True), ("f_fine1023_hz", good["f_fine0_hz"]),
                 ("supply_codes", [[0, 2000]]), ("tdc_settle_ps", 20000.0),
                 ("jitter", {"dco_period_rms_ps": 0.5, "made_by": "x"}),
                 ("bit_bands", [0, 15, 8, 23, 31]), ("codereg_skew_ps", float("nan")),
                 ("carry_codes", None), ("carry_hz", None),
                 ("carry_codes", [1, 3, 7, 15, 31, 63, 127, 255]),
                 ("carry_codes", [3, 7, 15, 31, 63, 127, 255, 511, 1023]),
                 ("carry_hz", good["carry_hz"][:4]),
                 ("carry_hz", [row[:7] for row in good["carry_hz"]]),
                 ("carry_hz", [row[:7] + ["1e6"] for row in good["carry_hz"]]),
                 ("carry_hz", [row[:7] + [float("nan")] for row in good["carry_hz"]])]
        for name, bad in cases:
            broken = copy.deepcopy(good)
            if bad is None:
                del broken[name]
            else:
                broken[name] = bad
            with self.subTest(name=name, bad=bad), self.assertRaises(FitError):
                fits.check(broken)

    def test_one_band_fit(self):
        cut = one_band(tt(), 15)
        self.assertAlmostEqual(dco.frequency(cut, 15, 300), dco.frequency(tt(), 15, 300))
        self.assertEqual(dco.code_for(cut, 640e6)[0], 15)
        with self.assertRaises(FitError):
            dco.frequency(cut, 16, 512)
        broken = copy.deepcopy(cut)
        broken["f_fine1023_hz"][16] = 700e6
        with self.assertRaises(FitError):
            fits.check(broken)
        for bands in ([15, 16], [14]):
            broken = copy.deepcopy(cut)
            broken["bit_bands"] = bands
            with self.subTest(bit_bands=bands), self.assertRaises(FitError):
                fits.check(broken)
        broken = copy.deepcopy(cut)
        broken["supply_codes"] = [[16, 474]]
        with self.assertRaises(FitError):
            fits.check(broken)

    def test_unreadable_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".json") as handle:
            handle.write('{"corner": "tt",')
            handle.flush()
            with self.assertRaises(FitError):
                fits.load(handle.name)
        with self.assertRaises(FitError):
            fits.load("/nonexistent/nokit.json")


class Frequency(unittest.TestCase):
    def test_band_table_ends(self):
        fit = tt()
        for band in (0, 15, 31):
            self.assertAlmostEqual(dco.frequency(fit, band, 0), fit["f_fine0_hz"][band])
            self.assertAlmostEqual(dco.frequency(fit, band, 1023), fit["f_fine1023_hz"][band])

    def test_linear_sum_is_linear(self):
        fit = drawn(compression=False)
        for band in (0, 8, 12, 31):
            lsb = (fit["f_fine1023_hz"][band] - fit["f_fine0_hz"][band]) / 1023
            offsets = dco.fine_offsets(fit, band)
            with self.subTest(band=band):
                np.testing.assert_allclose(offsets, lsb * np.arange(1024), rtol=0, atol=1e-6 * lsb)
        worths = dco.fine_worths(fit, 15)
        self.assertAlmostEqual(worths[9] / worths[0], 512, delta=1e-6)

    def test_compressive_exact_at_measured_codes(self):
        fit = drawn()
        for band in (0, 23):
            row = fit["bit_bands"].index(band)
            offsets = dco.fine_offsets(fit, band)
            lsb = (fit["f_fine1023_hz"][band] - fit["f_fine0_hz"][band]) / 1023
            measured = dict(zip([1 << k for k in range(10)], fit["bit_hz"][row]))
            measured.update(zip(fits.CARRY_CODES, fit["carry_hz"][row]))
            measured.update({0: 0.0, 1023: lsb * 1023})
            self.assertEqual(sorted(measured), measured_codes())
            for code, value in measured.items():
                with self.subTest(band=band, code=code):
                    self.assertAlmostEqual(offsets[code], value, delta=1e-6 * lsb)

            # A ring compressed exponentially is drawn exactly at every code
            np.testing.assert_allclose(offsets, truth(fit, band), rtol=0, atol=1e-6 * lsb)
            self.assertGreater(np.diff(offsets).min(), 0)
        self.assertLess(dco.fine_gain(fit, 0, 900), 0.8 * dco.fine_gain(fit, 0, 100))

    def test_bit8_on_bit7_steps_back_at_its_carry(self):
        fit = drawn(bit8_on_bit7)
        for band in (15, 17):
            offsets = dco.fine_offsets(fit, band)
            expected = truth(fit, band, bit8_on_bit7)
            lsb = (fit["f_fine1023_hz"][band] - fit["f_fine0_hz"][band]) / 1023
            with self.subTest(band=band):
                np.testing.assert_allclose(offsets, expected, rtol=0, atol=1e-6 * lsb)
                step = offsets[256] - offsets[255]
                self.assertAlmostEqual(step, expected[256] - expected[255], delta=1e-6 * lsb)
                self.assertLess(step / lsb, -500)
                np.testing.assert_allclose(offsets[256:384], offsets[:128], rtol=0, atol=1e-6 * lsb)

        # A frequency in the gap that the slip leaves is met by a code at one of its edges
        band = 15
        offsets = dco.fine_offsets(fit, band)
        f_gap = fit["f_fine0_hz"][band] + 0.5 * (offsets[127] + offsets[128])
        _, code = dco.code_for(one_band(fit, band), f_gap)
        self.assertIn(code, (127, 128, 383, 384))

    def test_gain_scaled(self):
        fit = tt()
        low = fits.with_gain(fit, 0.63)
        span = dco.frequency(fit, 15, 600) - dco.frequency(fit, 15, 400)
        span_low = dco.frequency(low, 15, 600) - dco.frequency(low, 15, 400)
        self.assertAlmostEqual(span_low / span, 0.63)
        self.assertAlmostEqual(dco.frequency(low, 15, 0), dco.frequency(fit, 15, 0))
        for row, scaled in zip(fit["carry_hz"], low["carry_hz"]):
            np.testing.assert_allclose(scaled, 0.63 * np.array(row))
        cut = fits.with_gain(one_band(fit, 15), 0.63)
        self.assertIsNone(cut["f_fine1023_hz"][16])
        self.assertAlmostEqual(dco.frequency(cut, 15, 600) - dco.frequency(cut, 15, 400), span_low)


class Edges(unittest.TestCase):
    def test_constant_code(self):
        fit = tt()
        model = dco.Dco(fit, flat(fit), 15, 474, jitter=False)
        model.run_until(1e-6)
        periods = np.diff(model.edges)
        np.testing.assert_allclose(periods, 1 / dco.frequency(fit, 15, 474), rtol=1e-12)
        self.assertAlmostEqual(model.phase_at(0.5e-6) / (0.5e-6 * dco.frequency(fit, 15, 474)), 1)

    def test_supply_drop_slows(self):
        fit = tt()
        band, fine = fit["supply_codes"][1]
        drop = dco.supply_pwl([(0.0, fit["vdd"] + fit["supply_dv"])])
        model = dco.Dco(fit, drop, band, fine, jitter=False)
        model.run_until(0.1e-6)
        stretch = np.diff(model.edges)[-1] * dco.frequency(fit, band, fine) - 1
        self.assertAlmostEqual(stretch, fit["supply_dt_frac"][1], delta=1e-3)

    def test_code_change_inside_a_period(self):
        fit = tt()
        model = dco.Dco(fit, flat(fit), 0, 0, jitter=False, carry=False)
        f0, f1 = dco.frequency(fit, 0, 0), dco.frequency(fit, 0, 1023)
        model.set_code(0.4 / f0, 0, 1023)
        model.run_until(0.1e-9)
        self.assertAlmostEqual(model.edges[1], 0.4 / f0 + 0.6 / f1, delta=1e-16)

    def test_frequency_offset_step(self):
        fit = tt()
        model = dco.Dco(fit, flat(fit), 15, 474, jitter=False)
        model.change(100e-9, offset=0.001)
        model.run_until(200e-9)
        period = 1 / dco.frequency(fit, 15, 474)
        self.assertAlmostEqual(model.edges[1] - model.edges[0], period, delta=1e-18)
        self.assertAlmostEqual((model.edges[-1] - model.edges[-2]) * 1.001, period, delta=1e-18)
        # the period across the change runs its remaining phase at the new frequency
        k = next(j for j, t in enumerate(model.edges) if t > 100e-9) - 1
        done = (100e-9 - model.edges[k]) / period
        self.assertAlmostEqual(model.edges[k + 1], 100e-9 + (1 - done) * period / 1.001, delta=1e-18)
        self.assertAlmostEqual(model.phase_at(200e-9) - model.phase_at(model.edges[k + 1]),
                               (200e-9 - model.edges[k + 1]) * 1.001 / period, delta=1e-9)

    def test_carry_sign(self):
        fit = tt()
        shift = 1e-12 * fit["carry_ps_per_ps"] * fit["codereg_skew_ps"]
        for old, new, sign in ((511, 512, 1), (512, 511, -1), (510, 511, 0), (600, 700, 0)):
            shifted = dco.Dco(fit, flat(fit), 15, old, jitter=False, carry=True)
            plain = dco.Dco(fit, flat(fit), 15, old, jitter=False, carry=False)
            for model in (shifted, plain):
                model.set_code(1e-9, 15, new)
                model.run_until(10e-9)
            with self.subTest(old=old, new=new):
                self.assertAlmostEqual(shifted.edges[-1] - plain.edges[-1], sign * shift, delta=1e-16)

    def test_random_jitter(self):
        fit = tt()
        model = dco.Dco(fit, flat(fit), 15, 474, seed=7, jitter=True, carry=False)
        model.run_until(20e-6)
        sigma = np.std(np.diff(model.edges)) / 1e-12
        expected = fit["jitter"]["dco_period_rms_ps"] * np.sqrt(640e6 / dco.frequency(fit, 15, 474))
        self.assertAlmostEqual(sigma / expected, 1, delta=0.05)
        from model.measure import shifts_per_period
        rises = np.array(model.edges[::4])
        sums = shifts_per_period(rises, model.random_shifts)
        np.testing.assert_allclose(np.diff(rises) - np.mean(np.diff(rises)), sums - np.mean(sums), atol=1e-16)
        again = dco.Dco(fit, flat(fit), 15, 474, seed=7, jitter=True, carry=False)
        again.run_until(1e-6)
        self.assertEqual(again.edges[:100], model.edges[:100])


class TdcWord(unittest.TestCase):
    def test_count_over_windows(self):
        fit = tt()
        model = dco.Dco(fit, flat(fit), 15, 474, jitter=False)
        t_ref = np.arange(1, 200) / fit["ref_hz"]
        phi = np.array([decode(sample(model.phase_at(t)))[2] for t in t_ref])
        dphi = np.diff(phi) % 512
        n = dco.frequency(fit, 15, 474) / fit["ref_hz"]
        self.assertAlmostEqual(dphi.mean() / (8 * n), 1, delta=0.002)
        self.assertLessEqual(abs(dphi.sum() - 8 * n * len(dphi)), 1)


class Divider(unittest.TestCase):
    def test_period_and_whole_pulses(self):
        edges = np.arange(1, 401) * 1.5625e-9
        quad = Quad()
        quad.feed(edges[:20], 0)
        self.assertEqual(quad.i_rises, [])
        quad.feed(edges[20:103], 1)
        quad.feed(edges[103:], 0)
        rises, falls = np.array(quad.i_rises), np.array(quad.i_falls)
        self.assertAlmostEqual(rises[0], edges[22])
        np.testing.assert_allclose(np.diff(rises), 4 * 1.5625e-9)
        np.testing.assert_allclose(falls - rises, 2 * 1.5625e-9)
        np.testing.assert_allclose(np.array(quad.q_rises) - rises, 1.5625e-9)
        self.assertEqual(quad.i + quad.q, 0)


if __name__ == "__main__":
    unittest.main()
