"""Known answers for the README's results generator (doc/results.py)"""
import csv
import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

# A model total of 0.5 ps and a divider of 0.2 ps add to 0.538516 ps in quadrature
BLOCKS_TT = {
    "fmin_mhz": "182.7",
    "period_jitter_ps": "0.538516",
    "jitter_dco_period_rms_ps": "0.1232",
    "jitter_dco_4_cycles_rms_ps": "0.2464",
    "jitter_flicker_4_cycles_rms_ps": "0.1230",
    "jitter_f_mhz": "640.10",
    "jitter_divider_period_rms_ps": "0.2000",
    "model_period_jitter_model_ps": "0.5",
    "model_period_jitter_random_estimate_ps": "0.249",
    "model_period_jitter_dither_ps": "0.391",
    "model_period_jitter_tdc_kp_ps": "0.0234",
    "model_period_jitter_carry_ps": "0",
    "model_period_jitter_divider_ps": "0.2",
    "model_carry_crossings": "0",
    "model_period_jitter_on_carry_ps": "0.588",
    "model_period_jitter_carry_on_carry_ps": "0.169",
    "run_time_s": "1437",
}
VALUES = [("dco_fmin", "tt", "182.7"), ("lock_time", "tt", "2.925"),
          ("period_jitter", "tt", "0.538516"), ("power", "tt", "5.383")]
MODEL = {"lock_time_us": 2.925, "period_jitter_ps": 0.538516, "bw_adaptive_khz": 95.84}


def make_run(folder, figures=BLOCKS_TT, values=VALUES):
    """A run folder that holds the blocks bench at tt and the loop bench."""
    spec = folder / "spec"
    (spec / "blocks" / "tt" / "model").mkdir(parents=True)
    (spec / "loop" / "tt").mkdir(parents=True)
    with open(spec / "values.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([row, where, value, "", "configured"] for row, where, value in values)
    (spec / "blocks" / "tt" / "model" / "figures.json").write_text(json.dumps(MODEL))
    (spec / "blocks" / "tt" / "command.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


class Results(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.folder = Path(self.temp.name)

    def tearDown(self):
        self.temp.cleanup()

    def test_paragraph_states_the_sum(self):
        run = make_run(self.folder)
        text = " ".join(results.jitter_paragraph(run, results.read_values(run)).split())
        self.assertIn("the row `period_jitter` is 0.5385 ps at tt, the quadrature sum of two parts", text)
        self.assertIn("the model (0.5 ps) and the divider with its output buffers (0.2 ps)", text)
        self.assertIn("(0.123 ps a cycle at 640 MHz, 0.246 ps over the four DCO cycles", text)
        self.assertIn("0.249 ps (ring), 0.391 ps (dither), 0.0234 ps (TDC through Kp) and 0 ps (carry", text)
        self.assertIn("Its bound over four DCO cycles is 0.123 ps", text)
        self.assertIn("would read 0.588 ps, of which the carry part is 0.169 ps", text)

    def test_model_rows_and_measured_rows_of_blocks(self):
        run = make_run(self.folder)
        lines = results.table(run, "a run", results.read_values(run))
        self.assertEqual(lines[0], "Run: a run.")
        by_row = {line.split("`")[1]: line for line in lines if line.startswith("| `")}
        self.assertEqual(by_row["period_jitter"],
                         "| `period_jitter` | ≤ 6 ps | 0.5385 | – | – |  | "
                         "model fitted to schematic runs, quad extracted | met |")
        self.assertEqual(by_row["dco_fmin"], "| `dco_fmin` | ≤ 320 MHz | 182.7 | – | – |  | schematic | met |")
        self.assertEqual(by_row["power"],
                         "| `power` | ≤ 7 mW | 5.383 | – | – |  | schematic, quad extracted, and RTL (run 2) | met |")

    def test_missing_figure_fails(self):
        figures = {k: v for k, v in BLOCKS_TT.items() if k != "model_period_jitter_divider_ps"}
        run = make_run(self.folder, figures)
        with self.assertRaisesRegex(results.ResultsError, "model_period_jitter_divider_ps"):
            results.jitter_paragraph(run, results.read_values(run))

    def test_missing_log_fails(self):
        run = make_run(self.folder)
        (run / "spec" / "blocks" / "tt" / "command.log").unlink()
        with self.assertRaisesRegex(results.ResultsError, "command.log is missing"):
            results.jitter_paragraph(run, results.read_values(run))

    def test_row_made_another_way_fails(self):
        figures = dict(BLOCKS_TT, period_jitter_ps="0.7")
        values = [v if v[0] != "period_jitter" else ("period_jitter", "tt", "0.7") for v in VALUES]
        run = make_run(self.folder, figures, values)
        with self.assertRaisesRegex(results.ResultsError, "quadrature sum"):
            results.jitter_paragraph(run, results.read_values(run))

    def test_row_against_table_fails(self):
        values = [v for v in VALUES if v[0] != "period_jitter"]
        run = make_run(self.folder, values=values)
        with self.assertRaisesRegex(results.ResultsError, "values.csv"):
            results.jitter_paragraph(run, results.read_values(run))

    def test_bench_missing_from_run_fails(self):
        run = make_run(self.folder)
        (run / "spec" / "loop" / "tt").rmdir()
        (run / "spec" / "loop").rmdir()
        with self.assertRaisesRegex(results.ResultsError, "bench loop"):
            results.table(run, "a run", results.read_values(run))

    def test_command_exits_non_zero_without_a_figure(self):
        figures = {k: v for k, v in BLOCKS_TT.items() if k != "jitter_flicker_4_cycles_rms_ps"}
        run = make_run(self.folder, figures)
        done = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(run), "a run"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("jitter_flicker_4_cycles_rms_ps", done.stderr)

    def loop_logs(self, run, pairs):
        """The loop bench's logs at three corners: (settling, largest, rms) a corner."""
        for corner, (settling, largest, rms) in zip(results.CORNERS, pairs):
            folder = run / "spec" / "loop" / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "command.log").write_text(
                f"settling_mismatch_pct = {settling}\npair_model_mismatch_pct = {largest}\n"
                f"pair_model_mismatch_rms_pct = {rms}\n")

    def test_agreement_paragraph_takes_each_corner(self):
        values = VALUES + [("model_agreement", c, v) for c, v in zip(results.CORNERS, ("0.05", "8.02", "8.78"))]
        run = make_run(self.folder, values=values)
        self.loop_logs(run, [(0.05, 12.5, 6.1), (8.02, 30.25, 14), (8.78, 7.5, 3.2)])
        text = " ".join(results.agreement_paragraph(run, results.read_values(run)).split())
        self.assertIn("(0.05 %, 8.02 %, 8.78 % at tt, ss_hot, ff_cold)", text)
        self.assertIn("the largest difference is 12.5 %, 30.2 %, 7.5 % and the rms 6.1 %, 14 %, 3.2 %", text)

    def test_agreement_against_the_row_fails(self):
        values = VALUES + [("model_agreement", c, "1.0") for c in results.CORNERS]
        run = make_run(self.folder, values=values)
        self.loop_logs(run, [(1.0, 5, 2), (2.0, 5, 2), (1.0, 5, 2)])
        with self.assertRaisesRegex(results.ResultsError, "model_agreement at ss_hot"):
            results.agreement_paragraph(run, results.read_values(run))

    def test_agreement_without_the_pair_figure_fails(self):
        values = VALUES + [("model_agreement", c, "1.0") for c in results.CORNERS]
        run = make_run(self.folder, values=values)
        self.loop_logs(run, [(1.0, 5, 2)] * 3)
        log = run / "spec" / "loop" / "ff_cold" / "command.log"
        log.write_text(log.read_text().replace("pair_model_mismatch_rms_pct", "other"))
        with self.assertRaisesRegex(results.ResultsError, "ff_cold printed no pair_model_mismatch_rms_pct"):
            results.agreement_paragraph(run, results.read_values(run))


if __name__ == "__main__":
    unittest.main()
