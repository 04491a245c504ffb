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
    def report(self, run, *more):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(times.main([str(run), *map(str, more)]), 0)
        return out.getvalue()

    def test_printed_time_and_file_span(self):
        with tempfile.TemporaryDirectory() as d:
            spec = Path(d) / "spec"
            write(spec / "slow/tt/command.log", "x = 1\nrun_time_s = 700\n", 1000)
            write(spec / "slow/ss_hot/command.log", "run_time_s = 900\n", 1000)
            # a deck: 30 s at tt and two samples of 10 s and 25 s at ss_hot
            write(spec / "deck/tt/run.sp", "", 100)
            write(spec / "deck/tt/run.log", "", 130)
            write(spec / "deck/ss_hot_sample_1/run.sp", "", 100)
            write(spec / "deck/ss_hot_sample_1/run.log", "", 110)
            write(spec / "deck/ss_hot_sample_2/run.sp", "", 200)
            write(spec / "deck/ss_hot_sample_2/run.log", "", 225)
            text = self.report(Path(d))
            self.assertIn("slow           ss_hot 900, tt 700", text)
            self.assertIn("deck           ss_hot 35, tt 30", text)
            self.assertIn("longest bench: slow at ss_hot, 900 s; all benches 1665 s", text)

    def test_longest_in_either_order(self):
        for first, second in ((300, 500), (500, 300)):
            with tempfile.TemporaryDirectory() as d:
                spec = Path(d) / "spec"
                write(spec / "a/tt/command.log", f"run_time_s = {first}\n", 1)
                write(spec / "b/tt/command.log", f"run_time_s = {second}\n", 1)
                name = "a" if first > second else "b"
                self.assertIn(f"longest bench: {name} at tt, 500 s", self.report(Path(d)))

    def test_cpu_time_before_run_time(self):
        with tempfile.TemporaryDirectory() as d:
            write(Path(d) / "spec/loop/tt/command.log", "run_time_s = 900\ncpu_time_s = 600\n", 1)
            self.assertIn("loop           tt 600", self.report(Path(d)))

    def test_faults_and_two_core_estimate(self):
        with tempfile.TemporaryDirectory() as d:
            run = Path(d)
            for k, seconds in enumerate((1000, 3000, 2000, 600)):
                write(run / f"spec/b{k}/tt/command.log", f"run_time_s = {seconds}\n", 1)
            # a fault: patched at 100, its build done and its run written from 160
            write(run / "faults/slip/patch.log", "", 100)
            write(run / "faults/slip/run/spec/b1/tt/command.log", "run_time_s = 400\n", 160)
            write(run / "faults/other/patch.log", "", 100)
            write(run / "faults/other/run/spec/b3/tt/command.log", "run_time_s = 100\n", 100)
            phases = run / "phases.txt"
            phases.write_text("layout 60\nunit_tests 200\n")
            text = self.report(run, phases)
            self.assertIn("slip                         400 s in 1 runs, 60 s before them", text)
            self.assertIn("all faults 560 s", text)
            self.assertIn("whole CPU of the benches and faults: 7160 s", text)
            # benches 6600 / 2 = 3300; faults max(560 / 2, 460) = 460; layout 60; unit tests 200 / 2
            self.assertIn("benches 3300 + faults 460 + layout 60 + unit_tests 100 = 3920 s (65 min)", text)

    def test_longest_run_bounds_the_estimate(self):
        with tempfile.TemporaryDirectory() as d:
            write(Path(d) / "spec/a/tt/command.log", "run_time_s = 5000\n", 1)
            write(Path(d) / "spec/b/tt/command.log", "run_time_s = 1000\n", 1)
            self.assertIn("benches 5000 + faults 0 = 5000 s", self.report(Path(d)))

    def test_missing_or_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(SystemExit):
                times.main([str(Path(d) / "absent")])
            (Path(d) / "spec").mkdir()
            with self.assertRaises(SystemExit):
                times.main([d])

    def test_garbled_phase_line_fails(self):
        with tempfile.TemporaryDirectory() as d:
            write(Path(d) / "spec/a/tt/command.log", "run_time_s = 10\n", 1)
            phases = Path(d) / "phases.txt"
            phases.write_text("layout sixty\n")
            with self.assertRaises(SystemExit):
                times.main([d, str(phases)])


if __name__ == "__main__":
    unittest.main()
