"""Code-stepped DCO runs of the blocks bench: planning and reading"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import convergence  # noqa: E402
import dcoruns  # noqa: E402
from dcoruns import Segment  # noqa: E402


def segment(band, fine, f_hz=500e6, vdd=1.8, **kw):
    return Segment(band, fine, vdd, 0, 1, 1 / f_hz, **kw)


class Settling(unittest.TestCase):
    def test_steps_by_kind(self):
        self.assertEqual(dcoruns.settle_after(segment(15, 0), segment(16, 0)), 5)
        self.assertEqual(dcoruns.settle_after(segment(23, 1023), segment(15, 1023)), 5)
        self.assertEqual(dcoruns.settle_after(segment(31, 0), segment(23, 0)), 5)
        self.assertEqual(dcoruns.settle_after(segment(3, 0), segment(4, 0)), 2)
        self.assertEqual(dcoruns.settle_after(segment(4, 0), segment(5, 0)), 1)
        self.assertEqual(dcoruns.settle_after(segment(9, 0), segment(9, 1023)), 3)
        self.assertEqual(dcoruns.settle_after(segment(9, 64), segment(9, 128)), 1)
        self.assertEqual(dcoruns.settle_after(segment(9, 1), segment(9, 2)), 0)
        self.assertEqual(dcoruns.settle_after(segment(9, 2, vdd=1.8), segment(9, 2, vdd=1.71)), 1)


class Packing(unittest.TestCase):
    def test_runs_hold_their_ratio_and_small_runs_join_a_faster_one(self):
        blocks = [[segment(b % 32, 0, f)] for b, f in enumerate(np.geomspace(1000e6, 200e6, 60))]
        blocks.append([segment(7, 1023, 150e6)])
        runs = dcoruns.pack(blocks, 1.3)
        for run in runs[:-1]:
            f = [1 / s.period_est for s in run]
            self.assertLessEqual(max(f) / min(f), 1.3 + 1e-9)
            self.assertGreaterEqual(len(run), dcoruns.MIN_RUN)
        self.assertIn((7, 1023), [(s.band, s.fine) for s in runs[-1]])
        self.assertEqual(sum(len(r) for r in runs), 61)

    def test_block_stays_whole_and_follows_the_single_codes(self):
        block = [segment(15, 0, 600e6), segment(15, 1, 600e6), segment(15, 2, 601e6)]
        runs = dcoruns.pack([block, [segment(14, 1023, 610e6)], [segment(16, 0, 590e6)]], 1.3)
        self.assertEqual(len(runs), 1)
        self.assertEqual([(s.band, s.fine) for s in runs[0]], [(16, 0), (14, 1023), (15, 0), (15, 1), (15, 2)])


class Sources(unittest.TestCase):
    def test_window_of_a_code_holds_its_longest_period(self):
        plain = [segment(8, 0, 380e6, tag="bit"), segment(8, 256, 420e6, tag="bit")]
        padded = [segment(8, 0, 380e6, tag="bit"), segment(8, 256, 420e6, tag="bit", period_max=1.1 / 380e6)]
        _, end_plain = dcoruns.layout(plain, 6)
        _, end_padded = dcoruns.layout(padded, 6)
        self.assertAlmostEqual((end_padded - end_plain) * (1 / (1 + dcoruns.MARGIN)),
                               1.1 / 380e6 - 1 / 420e6, delta=1e-15)
        self.assertEqual(padded[1].tag, "bit")

    def test_late_bit_nine_moves_only_its_own_edge(self):
        segments = [segment(15, 511), segment(15, 512, late9=100e-12)]
        _, _, codes = dcoruns.sources(segments, [0.0, 10e-9])
        lines = {line.split()[0]: line for line in codes.splitlines()}
        self.assertIn("1.010000e-08", lines["Vfine9"])
        self.assertIn("1.000000e-08", lines["Vfine8"])
        self.assertNotIn("1.010000e-08", lines["Vfine8"])
        self.assertNotIn("PWL(0.000000e+00 0 1", lines["Vband0"])


class Shifts(unittest.TestCase):
    def test_edge_shift_reads_a_known_jump_both_signs(self):
        a, t1, t2, t_change = 1e-9, 1.6e-9, 1.59e-9, 14.3e-9
        phase = (t_change - (a + 2 * t1)) / t1
        for jump in (5e-12, -3e-12):
            before, after = segment(15, 511), segment(15, 512)
            before.used, before.first = a + np.arange(2, 6) * t1, 2
            after.used = t_change + (np.arange(9, 13) - 2 - phase) * t2 + jump
            after.first, after.t_change = 9, t_change
            self.assertAlmostEqual(dcoruns.edge_shift(before, after) / jump, 1.0, places=6)


class Convergence(unittest.TestCase):
    def fit(self, scale=1.0):
        return {"f_fine0_hz": [200e6 * scale] * 32, "f_fine1023_hz": [300e6] * 32, "bit_bands": [0, 31],
                "bit_hz": [[1e5 * scale] * 10, [1e5] * 10], "supply_codes": [[1, 2]],
                "supply_dt_frac": [0.1], "carry_ps_per_ps": 0.12, "tdc_settle_ps": 250.0,
                "codereg_skew_ps": 3.0}

    def test_moves_within_and_beyond_resolution(self):
        rows = convergence.moves(self.fit(), self.fit(1.001))
        self.assertTrue(all(move < res for _, _, _, move, res in rows))
        rows = convergence.moves(self.fit(), self.fit(1.01))
        over = {name for name, _, _, move, res in rows if move >= res}
        self.assertIn("f_fine0_hz[0]", over)
        self.assertNotIn("bit_hz[31][0]", over)

    def test_different_supply_codes_fail(self):
        other = self.fit()
        other["supply_codes"] = [[1, 3]]
        with self.assertRaises(ValueError):
            convergence.moves(self.fit(), other)


if __name__ == "__main__":
    unittest.main(verbosity=2)
