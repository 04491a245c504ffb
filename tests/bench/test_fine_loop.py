"""The fine_loop bench's fit of one band"""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import fine_loop  # noqa: E402
from model import dco  # noqa: E402
from model.fit import FitError  # noqa: E402

CORNER = {"name": "tt", "vdd": 1.8, "temp": 27.0}


def measured(f0=593e6, span=100e6, units_of=lambda c: c):
    """{code: Hz} at the bench's codes of a compressive band."""
    def f(code):
        return f0 + span * (1 - np.exp(-0.5 * units_of(code) / 1023)) / (1 - np.exp(-0.5))
    return {code: f(code) for code in fine_loop.CODES}


class OneBand(unittest.TestCase):
    def test_codes_each_once_and_no_step_switches_many_bits(self):
        self.assertEqual(sorted(fine_loop.CODES), sorted(set(fine_loop.CODES)))
        self.assertEqual(len(fine_loop.CODES), 20)
        for a, b in zip(fine_loop.CODES[:-1], fine_loop.CODES[1:]):
            with self.subTest(step=(a, b)):
                self.assertLessEqual(bin(a ^ b).count("1"), 3)

    def test_fit_holds_the_measured_codes(self):
        f_of = measured()
        with tempfile.TemporaryDirectory() as folder:
            fit = fine_loop.write_fit(Path(folder) / "fit.json", CORNER, 17, f_of)
        self.assertIn("not measured", fit["made_by"])
        for code, f in f_of.items():
            self.assertAlmostEqual(dco.frequency(fit, 17, code), f, delta=1e-3)
        band, fine = dco.code_for(fit, 640e6)
        self.assertEqual(band, 17)
        self.assertLess(abs(dco.frequency(fit, 17, fine) - 640e6), 60e3)
        with self.assertRaises(FitError):
            dco.frequency(fit, 16, 512)

    def test_band_without_640_mhz_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(SystemExit):
            fine_loop.write_fit(Path(folder) / "fit.json", CORNER, 17, measured(f0=650e6))


if __name__ == "__main__":
    unittest.main(verbosity=2)
