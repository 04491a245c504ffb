"""Fit generator: what it takes from a blocks run"""
import json
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import make_fits  # noqa: E402


class Take(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        root = Path(self.scratch.name)
        self.out, self.keep, self.run = root / "fits", root / "keep", root / "run"
        self.run.mkdir()
        patches = [mock.patch.object(make_fits, "OUT", self.out), mock.patch.object(make_fits, "KEEP", self.keep)]
        for p in patches:
            p.start()
            self.addCleanup(p.stop)
        self.addCleanup(self.scratch.cleanup)

    def write(self, corner, log="  fit written to fit.json\nfmin_mhz = 182.5\nrun_time_s = 1400\n"):
        (self.run / "fit.json").write_text(json.dumps({"corner": corner, "made_by": f"bench/blocks.py at {corner}"}))
        (self.run / "command.log").write_text(log)

    def test_copies_the_fit_and_says_what_made_it(self):
        self.write("ss_hot")
        self.assertTrue(make_fits.take("ss_hot", self.run))
        fit = json.loads((self.out / "ss_hot.json").read_text())
        self.assertEqual(fit["made_by"], "make fits (bench/make_fits.py): bench/blocks.py at ss_hot")
        self.assertTrue((self.keep / "ss_hot.log").exists())

    def test_refuses_a_run_that_failed_before_its_fit(self):
        self.write("tt", log="bench failed: dco0: window holds 2 edges\n")
        self.assertFalse(make_fits.take("tt", self.run))
        self.assertFalse((self.out / "tt.json").exists())

    def test_takes_the_fit_when_only_the_model_failed(self):
        self.write("ff_cold", log="  fit written to fit.json\nbench failed: model.cases exited 1\n")
        self.assertTrue(make_fits.take("ff_cold", self.run))

    def test_refuses_a_missing_fit(self):
        (self.run / "command.log").write_text("  fit written to fit.json\nrun_time_s = 10\n")
        self.assertFalse(make_fits.take("tt", self.run))

    def test_refuses_a_fit_of_another_corner(self):
        self.write("ff_cold")
        self.assertFalse(make_fits.take("ss_hot", self.run))


if __name__ == "__main__":
    unittest.main()
