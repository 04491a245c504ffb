"""Known answers for the run-time report (bench/times.py)"""
import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import times  # noqa: E402


def write(path, text, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (mtime, mtime))


class Times(unittest.TestCase):
    def report(self, spec):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(times.main([str(spec)]), 0)
        return out.getvalue()

    def test_printed_time_and_file_span(self):
        with tempfile.TemporaryDirectory() as d:
            spec = Path(d)
            write(spec / "slow/tt/command.log", "x = 1\nrun_time_s = 700\n", 1000)
            write(spec / "slow/ss_hot/command.log", "run_time_s = 900\n", 1000)
            # a deck: 30 s at tt and two samples of 10 s and 25 s at ss_hot
            write(spec / "deck/tt/run.sp", "", 100)
            write(spec / "deck/tt/run.log", "", 130)
            write(spec / "deck/ss_hot_sample_1/run.sp", "", 100)
            write(spec / "deck/ss_hot_sample_1/run.log", "", 110)
            write(spec / "deck/ss_hot_sample_2/run.sp", "", 200)
            write(spec / "deck/ss_hot_sample_2/run.log", "", 225)
            text = self.report(spec)
            self.assertIn("slow           ss_hot 900, tt 700", text)
            self.assertIn("deck           ss_hot 35, tt 30", text)
            self.assertIn("longest bench: slow at ss_hot, 900 s; all benches 1665 s", text)

    def test_longest_in_either_order(self):
        for first, second in ((300, 500), (500, 300)):
            with tempfile.TemporaryDirectory() as d:
                spec = Path(d)
                write(spec / "a/tt/command.log", f"run_time_s = {first}\n", 1)
                write(spec / "b/tt/command.log", f"run_time_s = {second}\n", 1)
                name = "a" if first > second else "b"
                self.assertIn(f"longest bench: {name} at tt, 500 s", self.report(spec))

    def test_missing_or_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(SystemExit):
                times.main([str(Path(d) / "absent")])
            with self.assertRaises(SystemExit):
                times.main([d])


if __name__ == "__main__":
    unittest.main()
