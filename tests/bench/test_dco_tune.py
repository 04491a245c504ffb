"""Start windows and warm-up of the dco_tune bench"""
import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import dco_tune  # noqa: E402
import dcoruns  # noqa: E402
import dcosim  # noqa: E402


class StartPeriod(unittest.TestCase):
    def setUp(self):
        self.saved = dict(os.environ)

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)

    def corner(self, name):
        os.environ.update({"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                           "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": "."})

    def test_measured_frequency_comes_first(self):
        self.corner("tt")
        self.assertAlmostEqual(dco_tune.start_period((31, 1023), {(31, 1023): 1e9}) * 1e9, 1.1)

    def test_prior_lower_bound_at_a_named_corner(self):
        self.corner("ss_hot")
        want = dcoruns.SPREAD / ((200 + 23 * 31 + 150) * 1e6 * 0.6)
        self.assertAlmostEqual(dco_tune.start_period((31, 1023), {}), want, delta=1e-15)
        self.assertGreater(dco_tune.start_period((0, 0), {}), dco_tune.start_period((31, 0), {}))

    def test_guess_at_a_corner_without_a_prior(self):
        self.corner("ss_cold_low")
        self.assertAlmostEqual(dco_tune.start_period((7, 0), {}), 1 / dcosim.guess((7, 0)), delta=1e-15)

    def test_missing_corner_fails(self):
        os.environ.pop("SIGNOFF_CORNER", None)
        with self.assertRaises(SystemExit):
            dco_tune.start_period((7, 0), {})


class WarmUp(unittest.TestCase):
    def first_wait(self, f_hz, cycles):
        segments = dco_tune.plan([(0, 0), (0, 1)], lambda code, v=None: f_hz, 1.0, 4, warmup_cycles=cycles)
        return segments[0]["settle"] - max(1 / f_hz, dco_tune.SETTLE_NS * 1e-9)

    def test_cycles_below_the_cap(self):
        self.assertAlmostEqual(self.first_wait(1e9, 10), 10e-9, delta=1e-15)

    def test_cap_and_floor_in_ns(self):
        self.assertAlmostEqual(self.first_wait(200e6, 10), dco_tune.WARMUP_MAX_NS * 1e-9, delta=1e-15)
        self.assertAlmostEqual(self.first_wait(1.5e9, 4), dco_tune.WARMUP_NS * 1e-9, delta=1e-15)


if __name__ == "__main__":
    unittest.main(verbosity=2)
