"""Period of a DCO code's measuring window"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import dcosim  # noqa: E402


def ring(period, t_end, phases=2, step=1e-12):
    """Square-ish phases of a ring at PERIOD, sampled every STEP."""
    t = np.arange(0.0, t_end, step)
    waves = [0.9 + 0.9 * np.tanh(8 * np.sin(2 * np.pi * (t / period - k / phases))) for k in range(phases)]
    return t, waves


class WindowPeriod(unittest.TestCase):
    def test_planned_cycles_give_the_period(self):
        print("window_period: 2 ns ring, 4 cycles planned in 10 ns")
        t, waves = ring(2e-9, 12e-9)
        p, used, planned = dcosim.window_period(t, waves, 0.9, 0.5e-9, 10.5e-9, 4)
        self.assertAlmostEqual(p, 2e-9, delta=2e-12)
        self.assertEqual(used, 4)
        self.assertTrue(planned)

    def test_slow_code_is_measured_over_the_cycles_it_has(self):
        print("window_period: 2.3 ns ring, 4 cycles planned, 3 in the window")
        t, waves = ring(2.3e-9, 12e-9)
        p, used, planned = dcosim.window_period(t, waves, 0.9, 0.5e-9, 10.5e-9, 4)
        self.assertAlmostEqual(p, 2.3e-9, delta=3e-12)
        self.assertEqual(used, 3)
        self.assertFalse(planned)

    def test_stopped_ring_gives_no_period(self):
        print("window_period: a ring that stops after one cycle")
        t, waves = ring(2e-9, 12e-9)
        stop = t > 3.2e-9
        waves = [np.where(stop, 0.0, v) for v in waves]
        p, used, planned = dcosim.window_period(t, waves, 0.9, 0.5e-9, 10.5e-9, 4)
        self.assertIsNone(p)
        self.assertFalse(planned)


if __name__ == "__main__":
    unittest.main(verbosity=2)
