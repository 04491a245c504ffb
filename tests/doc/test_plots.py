"""Known answers for the phase-noise estimate of doc/plots/plots.py"""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import plots  # noqa: E402

FIGURES = {"bw_adaptive_khz": 94.25, "jitter_f_mhz": 648.09, "jitter_flicker_4_cycles_rms_ps": 0.1368,
           "model_period_jitter_random_estimate_ps": 0.2554, "model_period_jitter_dither_ps": 0.3737,
           "model_period_jitter_tdc_kp_ps": 0.1893, "model_period_jitter_divider_ps": 0.2726}


class PhaseNoise(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.f = np.logspace(2, 11, 40001)
        cls.spectra, cls.loop = plots.noise_sources(cls.f, FIGURES)

    def test_gain_of_the_slow_gear(self):
        # g = 0.0150 gives about 99 kHz (doc/logic.md, Loop)
        self.assertAlmostEqual(plots.gain_for(99e3), 0.0150, delta=0.0008)
        self.assertAlmostEqual(abs(plots.loop_transfer(94.25e3, self.loop["g"])), 2 ** -0.5, places=4)

    def test_each_part_gives_its_period_jitter(self):
        for name, figure in [("ring", "model_period_jitter_random_estimate_ps"),
                             ("dither", "model_period_jitter_dither_ps"),
                             ("tdc", "model_period_jitter_tdc_kp_ps"),
                             ("divider", "model_period_jitter_divider_ps")]:
            with self.subTest(name):
                ps = 1e12 * plots.period_rms(self.f, self.spectra[name], self.loop["t_out"])
                self.assertAlmostEqual(ps, FIGURES[figure], places=6)

    def test_divider_floor(self):
        # White edges of rms sigma / sqrt(2) at 160 MHz: L = (2 pi)^2 f sigma^2 / 2
        sigma = 0.2726e-12
        level = (2 * np.pi * 160e6) ** 2 * self.spectra["divider"][self.f < 1e7][0]
        self.assertAlmostEqual(level / ((2 * np.pi) ** 2 * 160e6 * sigma ** 2 / 2), 1.0, places=3)

    def test_ring_far_out_is_white_frequency_noise(self):
        # L = f_out^2 sigma_T^2 f_ring / f^2 beyond half the reference rate, sigma_T over one ring cycle
        f = self.f[np.searchsorted(self.f, 1e8)]
        level = (2 * np.pi * 160e6) ** 2 * self.spectra["ring"][self.f == f][0]
        sigma = 1e-12 * FIGURES["model_period_jitter_random_estimate_ps"] / 2 * np.sqrt(640 / 648.09)
        expected = 160e6 ** 2 * sigma ** 2 * 648.09e6 / f ** 2
        self.assertAlmostEqual(level / expected, 1.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()
