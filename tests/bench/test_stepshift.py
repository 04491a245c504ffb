"""Blocks figures at two DCO steps: the comparison"""
import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import stepshift  # noqa: E402

BASE = {"fmin_mhz": 182.72, "fmax_mhz": 999.528, "overlap_pct": 8.29, "fine_step_pct": 0.0657,
        "start_failures": 0, "fine_negative_steps": 0, "fine_dnl_lsb": 1.48, "floor_codes_below": 1024,
        "band_640": 17, "fine_640": 512, "f_640_mhz": 646.484, "fine_lsb_mhz_640": 0.0971,
        "f_b31_f0_mhz": 903.9, "f_b0_f1023_mhz": 268.8, "lsb_khz_top": 97.1, "carry_ps_per_ps": 0.076,
        "lock_time_us": 2.93, "period_jitter_ps": 0.533, "bw_adaptive_khz": 94.2, "bw_fallback_khz": 939.2,
        "release_overshoot_pct": 0.145, "droop_recovery_us": 15.46, "model_bw_fallback_one_lsb_khz": 1123.8,
        "run_time_s": 554, "fine_step_lsb_b0_512": 1.112, "fine_step_lsb_b8_1": 0.95,
        "fine_bit_lsb_b0_9": 583.1, "fine_bit_lsb_b0_0": 1.0, "fmhz_b0_f0": 200.0, "fmhz_b0_f1023": 300.0}


def fit(scale=1.0):
    return {"f_fine0_hz": [200e6 * scale], "f_fine1023_hz": [300e6 * scale], "bit_bands": [0],
            "bit_hz": [[1e5 * scale] * 10], "supply_codes": [[3, 370]], "supply_dt_frac": [0.092],
            "carry_ps_per_ps": 0.076, "tdc_settle_ps": 237.6, "codereg_skew_ps": 5.0}


class Compare(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.addCleanup(self.scratch.cleanup)
        self.root = Path(self.scratch.name)

    def run_folder(self, name, values, fit_scale=1.0, log_extra=""):
        folder = self.root / name
        folder.mkdir(parents=True)
        lines = ["blocks at tt: 1.8 V, 27.0 C"] + [f"{k} = {v:g}" for k, v in values.items()]
        (folder / "command.log").write_text("\n".join(lines) + "\n" + log_extra)
        (folder / "fit.json").write_text(json.dumps(fit(fit_scale)))
        return folder

    def test_known_shifts(self):
        fine = dict(BASE, fmin_mhz=183.72, fine_step_lsb_b0_512=0.882, fine_bit_lsb_b0_9=583.9,
                    fmhz_b0_f0=201.0, fmhz_b0_f1023=300.3, bw_fallback_khz=950.0)
        lines = stepshift.compare(self.run_folder("a", BASE), self.run_folder("b", fine, 1.002), "tt")
        text = "\n".join(lines)
        fmin = next(line for line in lines if line.startswith("fmin_mhz")).split()
        self.assertEqual(fmin[1:4], ["182.72", "183.72", "1"])
        self.assertIn("fine steps (LSB), 2: shift -0.230 to +0.000", text)
        self.assertIn("bit worths (LSB), 2: shift +0.000 to +0.800", text)
        self.assertIn("band frequencies, 2: shift +0.100 to +0.500 %", text)
        bw = next(line for line in lines if line.startswith("bw_fallback_khz ")).split()
        self.assertAlmostEqual(float(bw[3]), 10.8, places=6)
        self.assertIn("fit: 16 of 16 figures move less than their resolution", text)

    def test_jitter_row_only_at_tt(self):
        base = {k: v for k, v in BASE.items() if k != "period_jitter_ps"}
        lines = stepshift.compare(self.run_folder("a", base), self.run_folder("b", base), "ff_cold")
        self.assertFalse(any(line.startswith("period_jitter_ps") for line in lines))
        with self.assertRaises(stepshift.Missing):
            stepshift.compare(self.root / "a", self.root / "b", "tt")

    def test_fit_over_its_resolution_is_listed(self):
        lines = stepshift.compare(self.run_folder("a", BASE), self.run_folder("b", BASE, 1.01), "tt")
        self.assertIn("fit: 14 of 16 figures move less than their resolution", lines)
        self.assertTrue(any(line.strip().startswith("f_fine0_hz[0]") for line in lines))

    def test_supply_at_other_codes_is_compared_in_order(self):
        fine = self.run_folder("b", BASE)
        moved = dict(fit(), supply_codes=[[3, 371]], supply_dt_frac=[0.095])
        (fine / "fit.json").write_text(json.dumps(moved))
        lines = stepshift.compare(self.run_folder("a", BASE), fine, "tt")
        self.assertIn("fit: supply steps at [[3, 370]] against [[3, 371]], compared in order", lines)
        self.assertIn("fit: 15 of 16 figures move less than their resolution", lines)

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(stepshift.Missing, "command.log is missing"):
            stepshift.compare(self.root / "none", self.run_folder("b", BASE), "tt")

    def test_missing_figure_fails(self):
        short = {k: v for k, v in BASE.items() if k != "bw_fallback_khz"}
        with self.assertRaisesRegex(stepshift.Missing, "no figure bw_fallback_khz"):
            stepshift.compare(self.run_folder("a", BASE), self.run_folder("b", short), "tt")

    def test_failed_bench_fails(self):
        with self.assertRaisesRegex(stepshift.Missing, "the bench failed"):
            stepshift.compare(self.run_folder("a", BASE),
                              self.run_folder("b", BASE, log_extra="bench failed: ngspice run sweeps timed out\n"),
                              "tt")

    def test_missing_fit_fails(self):
        fine = self.run_folder("b", BASE)
        (fine / "fit.json").unlink()
        with self.assertRaisesRegex(stepshift.Missing, "fit.json is missing"):
            stepshift.compare(self.run_folder("a", BASE), fine, "tt")

    def test_main_exits_non_zero_for_a_missing_corner(self):
        self.run_folder("ci/tt", BASE)
        self.run_folder("runs/dco_fine_tt/spec/blocks/tt", BASE)
        self.assertEqual(stepshift.main([str(self.root / "ci"), str(self.root / "runs"), "tt"]), 0)
        self.assertEqual(stepshift.main([str(self.root / "ci"), str(self.root / "runs"), "tt", "ss_hot"]), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
