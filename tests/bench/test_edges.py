"""Edge and period measurement of the blocks bench"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import edges  # noqa: E402

F = 1.0e9


def sine(points_per_cycle=50, cycles=10, phase=0.0, jitter=0.3, seed=1):
    rng = np.random.default_rng(seed)
    n = points_per_cycle * cycles
    t = (np.arange(n) + rng.uniform(-jitter, jitter, n)) / (points_per_cycle * F)
    t[0] = 0.0
    return t, np.sin(2 * np.pi * F * t + phase)


class Crossings(unittest.TestCase):
    def test_rising_edges_of_a_coarse_sine(self):
        t, v = sine()
        got = edges.crossings(t, v, 0.0, rising=True)
        want = np.arange(1, 10) / F
        self.assertEqual(len(got), len(want))
        self.assertLess(np.max(np.abs(got - want)) * F, 2e-5)

    def test_falling_edges_are_half_a_cycle_later(self):
        t, v = sine()
        got = edges.crossings(t, v, 0.0, rising=False)
        want = (np.arange(10) + 0.5) / F
        self.assertLess(np.max(np.abs(got - want)) * F, 2e-5)

    def test_level_moves_the_crossing_the_right_way(self):
        t, v = sine()
        high = edges.crossings(t, v, 0.5, rising=True)
        low = edges.crossings(t, v, -0.5, rising=True)
        self.assertLess(np.max(np.abs(high * F - (np.arange(10) + 1 / 12))), 1e-4)
        self.assertLess(np.max(np.abs(low * F - (np.arange(10) + 11 / 12))), 1e-4)

    def test_garbled_inputs_fail(self):
        t, v = sine()
        with self.assertRaises(edges.EdgeError):
            edges.crossings(t[::-1], v, 0.0)
        bad = v.copy()
        bad[7] = np.nan
        with self.assertRaises(edges.EdgeError):
            edges.crossings(t, bad, 0.0)
        with self.assertRaises(edges.EdgeError):
            edges.crossings(t[:3], v[:3], 0.0)
        with self.assertRaises(edges.EdgeError):
            edges.crossings(t, v[:-1], 0.0)


class Periods(unittest.TestCase):
    def test_line_through_edges(self):
        rng = np.random.default_rng(2)
        e = 3e-9 + 1.2345e-9 * np.arange(12) + rng.normal(0, 1e-14, 12)
        period, scatter = edges.period(e)
        self.assertAlmostEqual(period / 1.2345e-9, 1.0, places=4)
        self.assertLess(scatter, 3e-14)

    def test_window_after_a_change(self):
        # 1 ns before the change at 10.2 ns, 0.8 ns after it
        before = np.arange(1, 11) * 1e-9
        after = 10e-9 + np.arange(1, 8) * 0.8e-9
        e = np.concatenate([before, after])
        period, _ = edges.window_period(e, 10.2e-9, settle=1, count=3)
        self.assertAlmostEqual(period / 0.8e-9, 1.0, places=9)
        period, _ = edges.window_period(e, 3.5e-9, settle=0, count=2, t_end=10.2e-9)
        self.assertAlmostEqual(period / 1e-9, 1.0, places=9)

    def test_short_window_fails(self):
        e = np.arange(1, 6) * 1e-9
        with self.assertRaises(edges.EdgeError):
            edges.window_period(e, 2.5e-9, settle=1, count=3)
        with self.assertRaises(edges.EdgeError):
            edges.period(e[::-1])


if __name__ == "__main__":
    unittest.main(verbosity=2)
