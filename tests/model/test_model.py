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


def tt():
    return fits.load(FITS / "tt.json")


def flat(fit):
    return dco.supply_pwl([(0.0, fit["vdd"])])


class Fit(unittest.TestCase):
    def test_committed_fits_load(self):
        for corner in ("tt", "ss_hot", "ff_cold"):
            self.assertEqual(fits.load(FITS / f"{corner}.json")["corner"], corner)
        self.assertIn("jitter", tt())

    def test_missing_or_garbled_field_fails(self):
        good = json.loads((FITS / "tt.json").read_text())
        cases = [("f_fine0_hz", None), ("bit_hz", [[1.0] * 10] * 4), ("supply_dv", "0.09"),
                 ("ref_hz", True), ("f_fine1023_hz", good["f_fine0_hz"]),
                 ("supply_codes", [[0, 2000]]), ("tdc_settle_ps", 20000.0),
                 ("jitter", {"dco_period_rms_ps": 0.5, "made_by": "x"}),
                 ("bit_bands", [0, 15, 8, 23, 31]), ("codereg_skew_ps", float("nan"))]
        for name, bad in cases:
            broken = copy.deepcopy(good)
            if bad is None:
                del broken[name]
            else:
                broken[name] = bad
            with self.subTest(name=name), self.assertRaises(FitError):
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

    def test_bit_worths_add(self):
        fit = tt()
        worths = dco.fine_worths(fit, 15)
        self.assertAlmostEqual(dco.frequency(fit, 15, 512) - dco.frequency(fit, 15, 0), worths[9])
        self.assertAlmostEqual(worths[9] / worths[0], 512, delta=1e-6)

    def test_gain_scaled(self):
        fit = tt()
        low = fits.with_gain(fit, 0.63)
        span = dco.frequency(fit, 15, 600) - dco.frequency(fit, 15, 400)
        span_low = dco.frequency(low, 15, 600) - dco.frequency(low, 15, 400)
        self.assertAlmostEqual(span_low / span, 0.63)
        self.assertAlmostEqual(dco.frequency(low, 15, 0), dco.frequency(fit, 15, 0))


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
        self.assertAlmostEqual(model.phase_at(200e-9) - model.phase_at(100e-9),
                               100e-9 * 1.001 / period, delta=1e-4)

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
