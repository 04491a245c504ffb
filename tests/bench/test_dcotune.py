"""Start windows of the DCO start cases"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import dcotune  # noqa: E402
import dcosim  # noqa: E402


class StartWindow(unittest.TestCase):
    def test_first_state_keeps_three_periods_of_the_guess(self):
        want = 3 * 1.21 / dcosim.guess((31, 1023)) * 1e9
        self.assertAlmostEqual(dcotune.start_window((31, 1023), {}), want, places=9)

    def test_later_states_take_two_measured_periods_and_the_lead(self):
        self.assertAlmostEqual(dcotune.start_window((31, 1023), {(31, 1023): 1e9}), 2 * 1.1 + 4.0, places=9)
        self.assertAlmostEqual(dcotune.start_window((23, 0), {(23, 0): 0.5e9}), 2 * 2.2 + 4.0, places=9)

    def test_capped_at_the_row_window(self):
        self.assertEqual(dcotune.start_window((0, 0), {}), dcotune.START_WINDOW_NS)
        self.assertEqual(dcotune.start_window((0, 0), {(0, 0): 120e6}), dcotune.START_WINDOW_NS)

    def test_slower_code_gets_the_longer_window(self):
        f_at = {(7, 0): 280e6, (15, 0): 540e6}
        self.assertGreater(dcotune.start_window((7, 0), f_at), dcotune.start_window((15, 0), f_at))


if __name__ == "__main__":
    unittest.main(verbosity=2)
