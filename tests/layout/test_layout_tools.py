"""Known answers for the finger merge and the wiring sum of the drawn quad"""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402
import review  # noqa: E402

NETLIST = """* test, extracted by Magic
.subckt inv a y VDD VSS
X0 y a VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.4 as=0.3 ps=2.7 w=1.04 l=0.15
X1 VDD a y VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.2 as=0.2 ps=1.4 w=1.04 l=0.15
X2 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
X3 y VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
C0 a VSS 2.5f
C1 y a 1.5e-15
C2 y VSS 400a
.ends inv
"""


def write(text):
    folder = tempfile.mkdtemp()
    path = Path(folder) / "x.spice"
    path.write_text(text)
    return path


class Fingers(unittest.TestCase):
    def test_parallel_fingers_merge_with_their_junctions(self):
        print("fingers: two pfet fingers in either orientation become m=2")
        _, devices, capacitors, _ = fingers.read(write(NETLIST))
        merged = fingers.merge(devices)
        self.assertEqual(len(merged), 3)
        pfet = [m for m in merged if m[4].endswith("pfet_01v8")][0]
        drain, gate, source, bulk, model, ad, pd, as_, ps, w, l, n = pfet
        self.assertEqual((drain, source, n), ("y", "VDD", 2))
        # y's junction: 0.2 on the first, 0.2 (its as) on the second, in mean
        self.assertAlmostEqual(ad, 0.2)
        self.assertAlmostEqual(as_, 0.2)
        self.assertAlmostEqual(pd, 1.4)
        self.assertAlmostEqual(ps, 1.95)
        self.assertEqual(len(capacitors), 3)

    def test_other_gate_is_not_merged(self):
        print("fingers: an nfet on another gate stays apart")
        _, devices, _, _ = fingers.read(write(NETLIST))
        nfets = [m for m in fingers.merge(devices) if m[4].endswith("nfet_01v8")]
        self.assertEqual(sorted(m[1] for m in nfets), ["VSS", "a"])
        self.assertTrue(all(m[-1] == 1 for m in nfets))

    def test_garbled_input_fails(self):
        print("fingers: an unread line or no subcircuit fails")
        with self.assertRaises(SystemExit):
            fingers.read(write(NETLIST.replace("C2 y VSS 400a", "R2 y VSS 10")))
        with self.assertRaises(SystemExit):
            fingers.read(write("* nothing\n"))


class Wiring(unittest.TestCase):
    def test_sum_by_net_and_units(self):
        print("review: capacitance summed a net, f, a and plain units")
        per_net, total = review.wiring(write(NETLIST))
        self.assertAlmostEqual(total, 4.4)
        self.assertAlmostEqual(per_net["a"], 4.0)
        self.assertAlmostEqual(per_net["y"], 1.9)
        self.assertAlmostEqual(per_net["VSS"], 2.9)

    def test_figures_line(self):
        print("review: one signoff sim line read, a missing figure fails")
        line = ("quad_mc tt: duty_i_pct=49.5, duty_q_pct=50.5, iq_deg=89.9, "
                "edge_ps=158.9, power_mw=1.1\nrow out_edge, met\n")
        values = review.figures(line)
        self.assertEqual(values["duty_i_pct"], 49.5)
        self.assertEqual(values["duty_q_pct"], 50.5)
        with self.assertRaises(SystemExit):
            review.figures(line.replace("edge_ps=158.9, ", ""))
        with self.assertRaises(SystemExit):
            review.figures(line.replace("1.1", "x"))
        with self.assertRaises(SystemExit):
            review.figures("quad_mc ss_hot: duty_i_pct=1\n")

    def test_no_capacitor_fails(self):
        print("review: a netlist with no capacitor fails")
        with self.assertRaises(SystemExit):
            review.wiring(write(".subckt a b\n.ends\n"))


if __name__ == "__main__":
    unittest.main()
