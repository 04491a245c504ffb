"""Known answers for the datasheet's results generator (doc/datasheet.py)"""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CONFIG = {
    "rows": [
        {"name": "dco_fmin", "about": "DCO frequency at the lowest code", "figure": "blocks.fmin_mhz",
         "max": 320, "unit": "MHz", "corners": ["tt", "ss_hot"]},
        {"name": "lock_time", "about": "Lock from reset release (model)", "figure": "blocks.lock_time_us",
         "max": 4, "unit": "us", "corners": ["tt", "ss_hot"]},
        {"name": "duty_i", "about": "CLK_I duty cycle", "figure": "quad_mc.duty_i", "min": 48.5, "max": 51.5,
         "unit": "%", "samples": 30, "corners": ["sf_cold"]},
        {"name": "droop_recovery", "about": "Back within 0.5 % (model)", "figure": "blocks.droop_us",
         "max": 2, "unit": "us", "stretch": True, "corners": ["tt"]},
        {"name": "flow_setup", "about": "Worst setup slack", "figure": "logic_flow.setup_slack_ns",
         "min": 0, "unit": "ns", "corners": ["tt"]},
    ],
    "benches": {"blocks": {"name": "blocks", "cell": ["dco", "quad"]},
                "quad_mc": {"name": "quad_mc", "cell": ["quad"]},
                "logic_flow": {"name": "logic_flow"}},
    "cells": ["dco", "quad"],
    "extracted": {"quad"},
}

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCO frequency at the lowest code | at most 320 | 269.08 | MHz | ss_hot | 182.72 | 269.08 | met on the schematic |
| Lock from reset release (model) | at most 4 | 2.9254 | us | tt | 2.5254 | 2.9254 | met on the schematic |
| CLK_I duty cycle | at least 48.5, at most 51.5 | 48.891 | % | sf_cold, 3sigma of 30 samples | 48.891 | 49.905 | met |
| Back within 0.5 % (model) | at most 2 | 15.463 | us | tt | 15.463 | 15.463 | missed on the schematic (stretch) |
| Worst setup slack | at least 0 |  | ns |  |  |  | not measured |
"""

VALUES = """\
row,where,value,unit,netlist
dco_fmin,tt,182.72,MHz,schematic
dco_fmin,ss_hot,269.079,MHz,schematic
lock_time,tt,2.9254,us,schematic
lock_time,ss_hot,2.5254,us,schematic
duty_i,"sf_cold, 3sigma of 30 samples",48.89120691695206,%,configured
duty_i,"sf_cold, 3sigma of 30 samples",49.90454641638128,%,configured
droop_recovery,tt,15.4625,us,schematic
"""

EXPECTED = [
    "Every figure below comes from one run: a run.",
    "",
    "| row | figure and conditions | limit | worst | where | range | source | status |",
    "|---|---|---|---|---|---|---|---|",
    "| `dco_fmin` | DCO frequency at the lowest code, at tt and ss_hot | at most 320 MHz | 269.08 MHz "
    "| ss_hot | 182.7 to 269.1 MHz | schematic | met |",
    "| `lock_time` | Lock from reset release (model), at tt and ss_hot | at most 4 us | 2.9254 us "
    "| tt | 2.525 to 2.925 us | model fitted to schematic runs | met |",
    "| `duty_i` | CLK_I duty cycle, at sf_cold | at least 48.5, at most 51.5 % | 48.891 % "
    "| sf_cold, 3sigma of 30 samples | 48.89 to 49.9 % | extracted | met |",
    "| `droop_recovery` | Back within 0.5 % (model), at tt | at most 2 us | 15.463 us "
    "| tt | 15.46 us | model fitted to schematic runs | missed (stretch goal) |",
    "| `flow_setup` | Worst setup slack, at tt | at least 0 ns | – |  |  |  | not measured |",
]

SHEET = f"# Datasheet\n\nHand-written.\n\n{datasheet.BEGIN}\nold\n{datasheet.END}\n\nAfter.\n"


class Datasheet(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.run = Path(self.temp.name) / "run"
        (self.run / "spec").mkdir(parents=True)
        self.sheet = Path(self.temp.name) / "datasheet.md"
        self.sheet.write_text(SHEET)

    def tearDown(self):
        self.temp.cleanup()

    def write(self, table=TABLE, values=VALUES):
        if table is not None:
            (self.run / "spec" / "table.md").write_text(table)
        if values is not None:
            (self.run / "spec" / "values.csv").write_text(values)

    def lines(self):
        spec = self.run / "spec"
        return datasheet.results_table(datasheet.read_table(spec / "table.md"),
                                       datasheet.read_values(spec / "values.csv"), CONFIG, "a run")

    def test_known_table(self):
        self.write()
        self.assertEqual(self.lines(), EXPECTED)

    def test_row_appears_once_measured(self):
        table = TABLE.replace("| at least 0 |  | ns |  |  |  | not measured |",
                              "| at least 0 | 1.07 | ns | tt | 1.07 | 1.07 | met |")
        self.write(table, VALUES + "flow_setup,tt,1.07,ns,configured\n")
        self.assertEqual(self.lines()[-1], "| `flow_setup` | Worst setup slack, at tt | at least 0 ns | 1.07 ns "
                                           "| tt | 1.07 ns | routed logic | met |")

    def test_block_between_markers(self):
        datasheet.write_block(self.sheet, ["new"])
        self.assertEqual(self.sheet.read_text(), SHEET.replace("\nold\n", "\nnew\n"))

    def test_missing_markers_fail(self):
        self.sheet.write_text("# Datasheet\n")
        with self.assertRaisesRegex(datasheet.DatasheetError, "markers"):
            datasheet.write_block(self.sheet, ["new"])

    def test_missing_table_fails(self):
        self.write(table=None)
        with self.assertRaisesRegex(datasheet.DatasheetError, "table.md is missing"):
            self.lines()

    def test_missing_values_fail(self):
        self.write(values=None)
        with self.assertRaisesRegex(datasheet.DatasheetError, "values.csv is missing"):
            self.lines()

    def test_garbled_table_fails(self):
        for table, message in [(TABLE.replace("| Worst |", "| Value |"), "header"),
                               (TABLE.replace("| tt | 2.5254 |", "| tt |"), "cells where"),
                               (TABLE.replace("met on the schematic |\n| Lock", "met, roughly |\n| Lock"),
                                "status"),
                               ("\n".join(TABLE.splitlines()[:2]) + "\n", "no rows"),
                               (TABLE.replace("| 269.08 | MHz | ss_hot", "| 270.5 | MHz | ss_hot"),
                                "none of its values")]:
            with self.subTest(message):
                self.write(table)
                with self.assertRaisesRegex(datasheet.DatasheetError, message):
                    self.lines()

    def test_garbled_values_fail(self):
        for values, message in [(VALUES.replace("row,where", "name,where"), "header"),
                                (VALUES.replace("2.9254,us", "2.9254 us"), "fields"),
                                (VALUES.replace("182.72", "fast"), "not a number"),
                                (VALUES.replace("182.72", "nan"), "not finite"),
                                (VALUES + "other_row,tt,1,,schematic\n", "lacks"),
                                (VALUES.replace("droop_recovery,tt,15.4625,us,schematic\n", ""),
                                 "no value"),
                                (VALUES.replace("dco_fmin,tt,182.72,MHz,schematic",
                                                "dco_fmin,tt,182.72,MHz,drawn"), "more than one kind")]:
            with self.subTest(message):
                self.write(values=values)
                with self.assertRaisesRegex(datasheet.DatasheetError, message):
                    self.lines()

    def test_another_configuration_fails(self):
        self.write(TABLE.replace("Worst setup slack", "Best setup slack"))
        with self.assertRaisesRegex(datasheet.DatasheetError, "another configuration"):
            self.lines()

    def test_command_fails_and_leaves_the_sheet(self):
        for table, values in [(None, VALUES), ("| Row |\n", VALUES)]:
            with self.subTest(table=table):
                (self.run / "spec" / "table.md").unlink(missing_ok=True)
                self.write(table, values)
                done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), str(self.run),
                                       "a run", str(self.sheet)], capture_output=True, text=True)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("table.md", done.stderr)
                self.assertEqual(self.sheet.read_text(), SHEET)


if __name__ == "__main__":
    unittest.main()
