"""Known answers for the logic_flow bench's readers (bench/flowreport.py)"""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import flowreport as fr  # noqa: E402

CASES = ROOT / "tests/cases/flow"


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path


class Slacks(Files):
    def corner(self, name, setup, hold, bare=0):
        return self.write(name, f"Warning: a line the tool adds\nunannotated_loaded_nets {bare}\n"
                                f"setup_slack_ns {setup}\nhold_slack_ns {hold}\n")

    def test_known_corner(self):
        slacks = fr.corner_slacks(self.corner("slow", "0.7783", "0.3347"))
        self.assertAlmostEqual(slacks["setup_slack_ns"], 0.7783)
        self.assertAlmostEqual(slacks["hold_slack_ns"], 0.3347)

    def test_worst_either_order(self):
        slow = self.corner("slow", "0.78", "0.33")
        fast = self.corner("fast", "9.11", "0.12")
        for order in ([slow, fast], [fast, slow]):
            worst = fr.worst_slacks(order)
            self.assertAlmostEqual(worst["setup_slack_ns"], 0.78)
            self.assertAlmostEqual(worst["hold_slack_ns"], 0.12)

    def test_negative_wins(self):
        worst = fr.worst_slacks([self.corner("a", "-0.05", "0.2"), self.corner("b", "0.4", "-0.01")])
        self.assertAlmostEqual(worst["setup_slack_ns"], -0.05)
        self.assertAlmostEqual(worst["hold_slack_ns"], -0.01)

    def test_bad_reports_fail(self):
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(Path(self.folder.name) / "absent")
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(self.write("empty", ""))
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(self.write("no_hold", "unannotated_loaded_nets 0\nsetup_slack_ns 0.5\n"))
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(self.write("no_count", "setup_slack_ns 0.5\nhold_slack_ns 0.1\n"))
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(self.corner("no_parasitics", "0.9", "0.3", bare=2766))
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(self.corner("garbled", "0.5x", "0.1"))
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(self.corner("untimed", "1e+30", "0.1"))
        with self.assertRaises(fr.ReportError):
            fr.corner_slacks(self.write("twice", "unannotated_loaded_nets 0\nsetup_slack_ns 1\n"
                                                 "setup_slack_ns 2\nhold_slack_ns 1\n"))
        with self.assertRaises(fr.ReportError):
            fr.worst_slacks([])


class TimedPaths(Files):
    def reports(self, half_in="clocked by ref_clk')", check=""):
        slack = "\n            13.291   data required time\n             8.131   slack (MET)\n"
        self.write("half_in.rpt", f"Endpoint: u_meter.phi_cap[5] ({half_in})" + slack)
        self.write("half_out.rpt", "Startpoint: u_meter.phi_cap[0] (clocked by ref_clk')" + slack)
        self.write("code.rpt", "Endpoint: fine_d[3] (output port clocked by ref_clk)" + slack)
        self.write("check_setup.rpt", check)

    def test_timed(self):
        self.reports()
        fr.timed_paths(self.folder.name)

    def test_rising_capture_fails(self):
        self.reports(half_in="clocked by ref_clk)")
        with self.assertRaises(fr.ReportError):
            fr.timed_paths(self.folder.name)

    def test_unconstrained_fails(self):
        self.reports(check="Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")
        with self.assertRaises(fr.ReportError):
            fr.timed_paths(self.folder.name)

    def test_no_path_fails(self):
        self.reports()
        self.write("code.rpt", "No paths found.\n")
        with self.assertRaises(fr.ReportError):
            fr.timed_paths(self.folder.name)


class Power(Files):
    def test_known_total(self):
        self.assertAlmostEqual(fr.total_power_mw(CASES / "power.rpt"), 3.884729, places=5)

    def test_no_total_fails(self):
        text = (CASES / "power.rpt").read_text().replace("Total ", "Sum ")
        with self.assertRaises(fr.ReportError):
            fr.total_power_mw(self.write("power.rpt", text))


class CocotbCase(Files):
    def results(self, body):
        return self.write("results.xml", '<testsuites name="results"><testsuite name="all" package="all">'
                                         f'{body}</testsuite></testsuites>')

    def test_passed(self):
        fr.cocotb_case(self.results('<testcase name="activity_adaptive" classname="test_power" time="3.1"/>'
                                    '<testcase name="activity_fallback" classname="test_power"/>'),
                       "activity_adaptive")

    def test_failed_or_missing_fails(self):
        failed = self.results('<testcase name="activity_adaptive" classname="test_power">'
                              '<failure message="activity_adaptive: lock lost in the window"/></testcase>')
        with self.assertRaises(fr.ReportError) as caught:
            fr.cocotb_case(failed, "activity_adaptive")
        self.assertIn("lock lost", str(caught.exception))
        with self.assertRaises(fr.ReportError):
            fr.cocotb_case(self.results('<testcase name="activity_adaptive"><skipped/></testcase>'),
                           "activity_adaptive")
        with self.assertRaises(fr.ReportError):
            fr.cocotb_case(self.results('<testcase name="activity_fallback"/>'), "activity_adaptive")
        with self.assertRaises(fr.ReportError):
            fr.cocotb_case(Path(self.folder.name) / "absent.xml", "activity_adaptive")
        with self.assertRaises(fr.ReportError):
            fr.cocotb_case(self.write("cut.xml", "<testsuites><testsuite>"), "activity_adaptive")


class Annotation(Files):
    def session(self, vcd, outputs, bare):
        return self.write("power.log", f"Annotated {vcd} pin activities.\nvcd_pins {vcd}\n"
                                       f"cell_outputs {outputs}\noutputs_without_vcd {bare}\n")

    def test_complete(self):
        values = fr.activity_annotation(self.session(9869, 3045, 0))
        self.assertEqual(values["vcd_pins"], 9869)
        self.assertEqual(values["cell_outputs"], 3045)

    def test_incomplete_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.activity_annotation(self.session(0, 3045, 3045))
        with self.assertRaises(fr.ReportError):
            fr.activity_annotation(self.session(9000, 3045, 12))
        with self.assertRaises(fr.ReportError):
            fr.activity_annotation(self.write("stopped.log", "vcd_pins 9869\ncell_outputs 3045\n"))


class Antenna(Files):
    def test_counts(self):
        clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
        self.assertEqual(fr.antenna_violations(self.write("clean.log", clean)), 0)
        broken = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
        self.assertEqual(fr.antenna_violations(self.write("broken.log", broken)), 3)

    def test_missing_or_inconsistent_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.antenna_violations(self.write("none.log", "[INFO ANT-0002] Found 0 net violations.\n"))
        with self.assertRaises(fr.ReportError):
            fr.antenna_violations(self.write("odd.log", "Found 0 net violations.\nFound 2 pin violations.\n"))


class Drc(Files):
    def test_known_markers(self):
        self.assertEqual(fr.drc_markers(CASES / "drc_two.lyrdb"), 2)

    def test_clean(self):
        text = (CASES / "drc_two.lyrdb").read_text()
        clean = text[:text.index("<items>")] + "<items>\n </items>\n</report-database>\n"
        self.assertEqual(fr.drc_markers(self.write("clean.lyrdb", clean)), 0)

    def test_garbled_fails(self):
        text = (CASES / "drc_two.lyrdb").read_text()
        with self.assertRaises(fr.ReportError):
            fr.drc_markers(self.write("cut.lyrdb", text[:len(text) // 2]))
        with self.assertRaises(fr.ReportError):
            fr.drc_markers(self.write("other.xml", "<?xml version='1.0'?><other><items/></other>"))
        with self.assertRaises(fr.ReportError):
            fr.drc_markers(self.write("no_rules.lyrdb", "<report-database><categories/><items/></report-database>"))


class Lvs(Files):
    def test_match(self):
        self.assertEqual(fr.lvs_errors(CASES / "lvs_match.json"), 0)

    def test_known_mismatch(self):
        # one inverter, one net, two bad nets, one bad element, one pin, one property
        self.assertEqual(fr.lvs_errors(CASES / "lvs_mismatch.json"), 7)

    def test_garbled_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.lvs_errors(self.write("cut.json", (CASES / "lvs_match.json").read_text()[:200]))
        with self.assertRaises(fr.ReportError):
            fr.lvs_errors(self.write("empty.json", "[]"))
        with self.assertRaises(fr.ReportError):
            fr.lvs_errors(self.write("no_nets.json", '[{"name": ["a", "a"], "devices": [[], []]}]'))

    def test_verdict(self):
        self.assertTrue(fr.lvs_matched(self.write("good.log", "Final result: Circuits match uniquely.\n")))
        self.assertTrue(fr.lvs_matched(self.write("next.log", "Final result: \nCircuits match uniquely.\n.\n")))
        self.assertFalse(fr.lvs_matched(self.write("pins.log", "Final result: \nTop level cell failed pin matching.\n")))
        self.assertFalse(fr.lvs_matched(self.write("bad.log", "Final result: Netlists do not match.\n")))
        with self.assertRaises(fr.ReportError):
            fr.lvs_matched(self.write("stopped.log", "Reading netlist file layout.spice\n"))


class Physical(Files):
    def test_known(self):
        values = fr.physical(self.write("or.log", "[INFO ANT-0002] ...\ncore_area_um2 60470.5\ninstances 9005\n"))
        self.assertAlmostEqual(values["core_area_um2"], 60470.5)
        self.assertEqual(values["instances"], 9005)

    def test_logic_cells(self):
        masters = (["sky130_fd_sc_hd__fill_8"] * 5 + ["sky130_fd_sc_hd__tapvpwrvgnd_1"] * 4
                   + ["sky130_fd_sc_hd__decap_4"] * 2 + ["sky130_fd_sc_hd__nand2_1"] * 3
                   + ["sky130_fd_sc_hd__dfrtp_1"] * 2 + ["sky130_fd_sc_hd__conb_1"])
        self.assertEqual(fr.logic_cells(masters), 6)
        with self.assertRaises(fr.ReportError):
            fr.logic_cells([])

    def test_missing_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.physical(self.write("or.log", "core_area_um2 60470.5\n"))
        with self.assertRaises(fr.ReportError):
            fr.physical(self.write("zero.log", "core_area_um2 0\ninstances 10\n"))
        with self.assertRaises(fr.ReportError):
            fr.flow_seconds(self.write("seconds", "\n"))
        self.assertEqual(fr.flow_seconds(self.write("seconds", "750\n")), 750)


if __name__ == "__main__":
    unittest.main()
