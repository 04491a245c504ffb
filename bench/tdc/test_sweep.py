"""Tests of the tdc_sweep bench's judging, on waveforms with known answers."""
import math
import re
import sys
import unittest
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent / "model"))
import tdc_sweep as ts  # noqa: E402
from phase import sample  # noqa: E402

VDD = 1.8
T = 1.6e-9
STEP = 2e-12
EDGE = 40e-12
START = 2e-9
RELEASE = START + 2 * T + T / 4
DRIVER = 90e-12
SETTLE = 200e-12


def ramp(t, rises, falls):
    """0..VDD square wave with linear EDGE-long edges centred on the given times."""
    v = np.zeros_like(t)
    for r, f in zip(rises, falls):
        up = np.clip((t - r) / EDGE + 0.5, 0, 1)
        down = np.clip((t - f) / EDGE + 0.5, 0, 1)
        v = np.maximum(v, np.minimum(up, 1 - down))
    return VDD * v


def bit_wave(t, times, values):
    """A bit that takes VALUES[i] at TIMES[i] (first value from t = 0)."""
    v = np.full_like(t, VDD * values[0])
    for at, value in zip(times[1:], values[1:]):
        v = np.where(t >= at, VDD * value, v)
    return v


class Run:
    """A ring at period T, a counter and an ideal TDC word after every ref edge."""

    def __init__(self, cycles=110):
        self.t = np.arange(0, START + cycles * T, STEP)
        self.r0 = START + T * np.arange(cycles)
        self.edges = []

    def rise(self, k, n):
        return START + n * T + k * T / 8

    def add(self, at, word=None, settle=SETTLE):
        self.edges.append((at, word, settle))

    def waves(self):
        t, d = self.t, {}
        n = np.arange(len(self.r0))
        for k in range(8):
            r = START + n * T + k * T / 8
            d[f"ph{k}"] = ramp(t, r, r + T / 2)
        d["rst_n"] = bit_wave(t, [0, RELEASE], [0, 1])
        after = self.r0[self.r0 > RELEASE]
        counts = [((i + 1) % 64) for i in range(len(after))]
        for b in range(6):
            d[f"a{b}"] = bit_wave(t, [0] + list(after + 0.3 * T), [0] + [(c >> b) & 1 for c in counts])
        rises = [at for at, _, _ in self.edges]
        d["ref"] = ramp(t, rises, [x + 0.3e-9 for x in rises])
        d["refin"] = ramp(t, [x - DRIVER for x in rises], [x + 0.3e-9 - DRIVER for x in rises])
        words, times = [0], [0.0]
        for at, word, settle in self.edges:
            if word is None:
                m = np.searchsorted(after, at)
                word = sample(m + (at - after[m - 1]) / T)
            words.append(word)
            times.append(at + settle)
        for b in range(20):
            d[f"q{b}"] = bit_wave(t, times, [(w >> b) & 1 for w in words])
        return t, d


def sweep_at(run, first_cycle, j, position):
    """An edge POSITION sixteenths into a pair of cycles, the pair j pairs on."""
    return run.rise(0, first_cycle + 2 * j) + position * T / 16


def sweep_window(run, first_cycle, config=0):
    """32 edges at the centres of the sixteenths of two cycles, one every two cycles."""
    edges = []
    for j in range(32):
        at = sweep_at(run, first_cycle, j, j + 0.5)
        run.add(at)
        k = (j // 2) % 8
        source = run.rise(k, first_cycle + 2 * j + j // 16)
        edges.append({"phase": k, "source": k, "sign": 0, "delay": at - source - DRIVER, "probe": False})
    a = run.rise(0, first_cycle) - 0.2e-9
    return {"kind": "sweep", "edges": edges, "a": a, "b": a + 64 * T, "T": T, "name": "f625",
            "code": (8, 0), "config": config}


def boundary_window(run, first_cycle, config=0, miss=0.0):
    """16 edges, 5 ps either side of each phase's rise, one every two cycles."""
    edges = []
    for j in range(16):
        k, sign = j % 8, (-1 if j < 8 else 1)
        run.add(run.rise(k, first_cycle + 2 * j) + sign * ts.SHIFT + (miss if j == 3 else 0.0))
        edges.append({"phase": k, "source": k, "sign": sign})
    a = run.rise(0, first_cycle) - 0.2e-9
    return {"kind": "boundary", "edges": edges, "a": a, "b": a + 32 * T, "T": T, "name": "f625",
            "code": (8, 0), "config": config}


def ideal_cal(period):
    return {"T": period, "offset": {k: k / 8 for k in range(8)}, "delay": {k: DRIVER for k in range(8)}}


def judge(run, windows):
    t, d = run.waves()
    return ts.judge(t, d, windows, VDD)


class JudgeTest(unittest.TestCase):
    def test_ideal_words_have_no_errors(self):
        run = Run()
        windows = [sweep_window(run, 4), boundary_window(run, 72)]
        result = judge(run, windows)
        self.assertEqual(result["edges"], 48)
        self.assertEqual(result["errors"], 0)
        self.assertAlmostEqual(result["settle"], SETTLE, delta=STEP)
        self.assertAlmostEqual(result["period"][0], T, delta=1e-15)
        self.assertAlmostEqual(result["gap"], 1.0, places=6)

    def test_driver_delay_and_boundary_offsets(self):
        run = Run()
        result = judge(run, [sweep_window(run, 4), boundary_window(run, 72)])
        delays = [x for v in result["ref_delay"].values() for x in v]
        self.assertAlmostEqual(min(delays), DRIVER, delta=1e-14)
        self.assertAlmostEqual(max(delays), DRIVER, delta=1e-14)
        for sign, offset in result["boundary"]:
            self.assertAlmostEqual(offset, sign * ts.SHIFT, delta=1e-14)

    def test_a_word_two_steps_off_counts(self):
        for shift, errors in ((1, 0), (2, 1), (-2, 1), (8, 1), (64 * 8 - 1, 0)):
            run = Run()
            window = sweep_window(run, 4)
            at = run.edges[5][0]
            m = np.searchsorted(run.r0[run.r0 > RELEASE], at)
            phase = m + (at - run.r0[run.r0 > RELEASE][m - 1]) / T + shift / 8
            run.edges[5] = (at, sample(phase), SETTLE)
            with self.subTest(shift=shift):
                self.assertEqual(judge(run, [window])["errors"], errors)

    def test_counter_select_swapped_counts(self):
        # B + 1 read where A belongs: wrong by a whole cycle for theta >= 4
        run = Run()
        window = sweep_window(run, 4)
        for j, (at, _, settle) in enumerate(run.edges):
            after = run.r0[run.r0 > RELEASE]
            m = np.searchsorted(after, at)
            word = sample(m + (at - after[m - 1]) / T)
            a, b = (word >> 8) & 63, (word >> 14) & 63
            run.edges[j] = (at, (word & 0xFF) | (b << 8) | (a << 14), settle)
        self.assertGreater(judge(run, [window])["errors"], 8)

    def test_latest_settling_is_taken_in_either_order(self):
        for first, second in ((150e-12, 300e-12), (300e-12, 150e-12)):
            run = Run()
            window = sweep_window(run, 4)
            run.edges[3] = (run.edges[3][0], None, first)
            run.edges[9] = (run.edges[9][0], None, second)
            run.edges = [(at, w, s if j in (3, 9) else 100e-12) for j, (at, w, s) in enumerate(run.edges)]
            with self.subTest(first=first):
                self.assertAlmostEqual(judge(run, [window])["settle"], 300e-12, delta=STEP)

    def test_missing_edge_fails(self):
        run = Run()
        window = sweep_window(run, 4)
        del run.edges[7]
        with self.assertRaises(SystemExit):
            judge(run, [window])

    def test_boundary_edge_judged_where_it_landed(self):
        # an edge aimed 5 ps before ph3's rise lands on either side of it, its word read there
        for miss in (-5.5e-12, 5.5e-12, 10.5e-12):
            run = Run()
            window = boundary_window(run, 8, miss=miss)
            result = judge(run, [window])
            with self.subTest(miss=miss):
                self.assertEqual(result["errors"], 0)
                self.assertEqual(len(result["boundary"]), 16)

    def test_boundary_word_two_eighths_off_counts_on_either_side(self):
        for index in (3, 11):
            for shift, errors in ((1, 0), (-1, 0), (2, 1), (-2, 1), (8, 1)):
                run = Run()
                window = boundary_window(run, 8)
                at = run.edges[index][0]
                after = run.r0[run.r0 > RELEASE]
                m = np.searchsorted(after, at)
                truth = math.floor(8 * (m + (at - after[m - 1]) / T) + 1e-9)
                run.edges[index] = (at, sample((truth + shift + 0.5) / 8), SETTLE)
                with self.subTest(index=index, shift=shift):
                    self.assertEqual(judge(run, [window])["errors"], errors)

    def test_boundary_tap_that_never_rises_fails(self):
        run = Run()
        window = boundary_window(run, 8)
        t, d = run.waves()
        d["ph5"] = np.zeros_like(t)
        with self.assertRaises(SystemExit):
            ts.judge(t, d, [window], VDD)

    def test_sweep_leaving_an_eighth_fails(self):
        run = Run()
        window = sweep_window(run, 4)
        run.edges[20] = (sweep_at(run, 4, 20, 18.2), None, SETTLE)
        run.edges[21] = (sweep_at(run, 4, 21, 19.8), None, SETTLE)
        with self.assertRaises(SystemExit):
            judge(run, [window])

    def test_second_reset_release_fails(self):
        run = Run()
        window = sweep_window(run, 4)
        t, d = run.waves()
        d["rst_n"] = np.where((t > 30e-9) & (t < 31e-9), 0.0, d["rst_n"])
        with self.assertRaises(SystemExit):
            ts.judge(t, d, [window], VDD)

    def test_missing_waveform_fails(self):
        run = Run()
        window = sweep_window(run, 4)
        t, d = run.waves()
        del d["q7"]
        with self.assertRaises((SystemExit, KeyError)):
            ts.judge(t, d, [window], VDD)


class PartsTest(unittest.TestCase):
    def test_phi_true(self):
        r0 = np.array([0.0, 1.0, 2.0, 3.5])
        self.assertAlmostEqual(ts.phi_true(r0, 1.25), 8 * 2 + 2.0)
        self.assertAlmostEqual(ts.phi_true(r0, 2.75), 8 * 3 + 4.0)
        with self.assertRaises(SystemExit):
            ts.phi_true(r0, 4.0)

    def test_phi_taps_follows_the_taps_either_side(self):
        r0 = np.array([0.0, 1.0, 2.0, 3.0])
        # ph2 rises late, at 0.3 of each cycle
        cross = {k: np.arange(4) + (0.3 if k == 2 else k / 8) for k in range(8)}
        self.assertEqual(ts.phi_taps(cross, r0, 1.295), 8 * 2 + 1)
        self.assertEqual(ts.phi_taps(cross, r0, 1.305), 8 * 2 + 2)
        self.assertEqual(ts.phi_taps(cross, r0, 1.995), 8 * 2 + 7)
        self.assertEqual(ts.phi_taps(cross, r0, 2.005), 8 * 3 + 0)
        with self.assertRaises(SystemExit):
            ts.phi_taps(cross, r0, 3.5)

    def test_planner_without_a_path_fails(self):
        period = 1 / 640e6
        sweep = ts.sweep_plan(period, (100e-12, 130e-12), DRIVER, ideal_cal(period))
        # a second fire wants a new residue that no train gives
        groups = [("c", 2, lambda name, P: 0 if name == "p0" else None)]
        with self.assertRaises(SystemExit):
            ts.program(period, (100e-12, 130e-12), sweep["pulse"], sweep["trains"], groups)

    def test_bridge_known_answer(self):
        # a switch moves 801 to 879 ps: a train 300 ps on is reached in four
        # switches of 825 ps, after no stay, as the last fire lies 600 ps back
        period = 1e-9
        spans, pulse = (80e-12, 120e-12), 500e-12
        trains = {"a": (0, 100e-12), "y": (2, 150e-12)}
        start = {"train": "a", "P": 8, "time": period + 100e-12}
        path = ts.bridge(period, spans, pulse, trains, start, lambda name, P: name if name == "y" else None,
                         set(), start["time"])
        self.assertEqual([step[0] for step in path], ["a", "r2", "r3", "r4", "y"])
        for step, expected in zip(path, np.arange(5) * 825e-12 + start["time"]):
            self.assertAlmostEqual(step[2], expected, delta=1e-16)
        self.assertEqual(path[-1][1], 8 * 4 + 2)

    def test_bridge_waits_for_the_spacing(self):
        # a train 825 ps on takes one switch, but a fire 1.5 ns apart asks for
        # a stay of one cycle first (a second switch would need 1.6-1.76 ns)
        period = 1e-9
        spans, pulse = (80e-12, 120e-12), 500e-12
        start = {"train": "a", "P": 8, "time": period + 100e-12}
        only_y = lambda name, P: name if name == "y" else None
        trains = {"a": (0, 100e-12), "y": (7, 50e-12)}
        path = ts.bridge(period, spans, pulse, trains, start, only_y, set(), start["time"])
        self.assertEqual([step[0] for step in path], ["a", "y"])
        spacing = ts.MIN_SPACING
        try:
            ts.MIN_SPACING = 1.5e-9
            path = ts.bridge(period, spans, pulse, trains, start, only_y, set(), start["time"])
        finally:
            ts.MIN_SPACING = spacing
        self.assertEqual([step[0] for step in path], ["a", "a", "y"])
        self.assertAlmostEqual(path[-1][2] - start["time"], period + 825e-12, delta=1e-16)

    def test_boundary_plan_at_the_fastest_band(self):
        # ff_cold, band 31, fine 1023: the eight waits gave no path to edge 4 of
        # group e, because a switch there moves 547 to 566 ps of a 694 ps cycle
        period = 693.52e-12
        spans, pulse = (76.70e-12, 127.35e-12), 247.06e-12
        lines = {0: (4, 126.98), 1: (5, 113.27), 2: (6, 117.73), 3: (7, 113.57),
                 4: (0, 90.80), 5: (1, 117.30), 6: (2, 113.85), 7: (3, 116.69)}
        probes = {0: -2.56, 1: -1.46, 2: 0.09, 3: -1.58, 4: -2.52, 5: -2.12, 6: -2.90, 7: -1.93}
        trains = {f"k{k}": (p, delay * 1e-12) for k, (p, delay) in lines.items()}
        probes = {k: v * 1e-12 for k, v in probes.items()}
        plan = ts.boundary_plan(period, spans, probes, trains, pulse)
        self.assertTrue(any(name[0] == "r" for name in plan["trains"]))
        for sign in (-1, 1):
            self.assertEqual(sorted(e["phase"] for e in plan["edges"] if e["sign"] == sign), list(range(8)))
        times = [e["time"] for e in plan["edges"]]
        self.assertGreaterEqual(min(np.diff(times)), ts.MIN_SPACING - 1e-15)
        for a, b in zip(plan["states"], plan["states"][1:]):
            reachable = ts.successors(period, spans, pulse, plan["trains"], (a["train"], a["P"], a["time"]))
            self.assertIn((b["train"], b["P"]), [(n, P) for n, P, _ in reachable])
        without = ts.bridge
        try:
            ts.bridge = lambda *args: None
            with self.assertRaises(SystemExit):
                ts.boundary_plan(period, spans, probes, trains, pulse)
        finally:
            ts.bridge = without

    def test_phase_error_wraps(self):
        self.assertEqual(ts.phase_error(sample(0.0), 511.5), 1)
        self.assertEqual(ts.phase_error(sample(63 + 7.5 / 8), 0.2), -1)
        self.assertEqual(ts.phase_error(sample(1.0), 8.9), 0)

    def test_edge_10_90(self):
        t = np.arange(0, 2e-9, 1e-12)
        v = VDD * np.clip((t - 1e-9) / 100e-12, 0, 1)
        self.assertAlmostEqual(ts.edge_10_90(t, v, 1.05e-9, VDD), 80e-12, delta=1e-13)

    def test_programs_reach_every_position(self):
        for f in (320e6, 480e6, 640e6, 1.1e9, 1.5e9):
            period = 1 / f
            spans = (0.09 * period, 0.14 * period)
            sweep = ts.sweep_plan(period, spans, DRIVER, ideal_cal(period))
            probes = {k: (k - 3.5) * 1e-12 for k in range(8)}
            boundary = ts.boundary_plan(period, spans, probes, sweep["trains"], sweep["pulse"])
            with self.subTest(f=f):
                fires = [st for st in sweep["states"] if st["fire"] and st["tag"] == "c"]
                self.assertEqual({(st["P"] + sweep["m"]) % 16 for st in fires}, set(range(16)))
                self.assertEqual(sorted(e["phase"] for e in sweep["edges"] if e["probe"]), list(range(8)))
                for sign in (-1, 1):
                    self.assertEqual(sorted(e["phase"] for e in boundary["edges"] if e["sign"] == sign),
                                     list(range(8)))
                for plan in (sweep, boundary):
                    times = [e["time"] for e in plan["edges"]]
                    self.assertGreaterEqual(min(np.diff(times)), ts.MIN_SPACING - 1e-15)
                    for a, b in zip(plan["states"], plan["states"][1:]):
                        reachable = ts.successors(period, spans, plan["pulse"], plan["trains"],
                                                  (a["train"], a["P"], a["time"]))
                        self.assertIn((b["train"], b["P"]), [(n, P) for n, P, _ in reachable])

    def test_lines_only_for_visited_trains(self):
        period = 1 / 640e6
        spans = (100e-12, 130e-12)
        plan = ts.sweep_plan(period, spans, DRIVER, ideal_cal(period))
        window = dict(plan, a=10e-9, b=10e-9 + plan["length"], T=period, name="f640", code=(8, 0), config=0)
        lines = ts.generator_lines([window], VDD)
        visited = {st["train"] for st in plan["states"]}
        self.assertLess(len(visited), len(plan["trains"]))
        self.assertEqual(sum(line.startswith("Tl") for line in lines), len(visited))
        self.assertEqual(sum(line.startswith("Tm") for line in lines), len(visited))
        self.assertEqual(set(window["train_nodes"]), visited)
        for name, node in window["train_nodes"].items():
            p, delay = plan["trains"][name]
            line = next(x for x in lines if x.startswith(f"Tl{node[1:]} "))
            self.assertIn(f"c{p} 0 l{node[1:]} 0", line)
            self.assertIn(f"TD={delay:.6e}", line)

    def test_fire_path_holds_only_fire_states(self):
        period = 1 / 480e6
        plan = ts.sweep_plan(period, (100e-12, 130e-12), DRIVER, ideal_cal(period))
        window = dict(plan, a=10e-9, b=10e-9 + plan["length"], T=period, name="f480", code=(8, 0), config=0)
        lines = ts.generator_lines([window], VDD)
        fires = [k for k, st in enumerate(plan["states"]) if st["fire"]]
        for name in ("Bfl0 ", "Bfm0 "):
            line = next(x for x in lines if x.startswith(name))
            self.assertEqual([int(k) for k in re.findall(r"v\(e(\d+)\)", line)], fires)
        steps = next(x for x in lines if x.startswith("Bck0 "))
        self.assertEqual(len(re.findall(r"v\(e\d+\)", steps)), len(plan["states"]))
        self.assertEqual(sum(x.startswith("Be") for x in lines), len(plan["states"]))

    def test_edge_spans_with_known_crossings(self):
        t = np.arange(0, 20e-9, 1e-12)
        rises = 1e-9 + 3e-9 * np.arange(6)
        v = ramp(t, rises, rises + 1.5e-9)
        mids = ts.rising(t, v, VDD)
        own = ts.edge_spans(t, v, VDD, 2e-9, 17e-9)
        given = ts.edge_spans(t, v, VDD, 2e-9, 17e-9, mids)
        self.assertEqual(own, given)
        # a linear 40 ps edge: 2 % to 50 % is 0.48 of it, 50 % to 98 % the same
        self.assertAlmostEqual(own[0], 0.48 * EDGE, delta=2e-12)
        self.assertAlmostEqual(own[1], 0.48 * EDGE, delta=2e-12)

    def test_boundary_lines_correct_their_probe(self):
        period = 1 / 640e6
        sweep = ts.sweep_plan(period, (100e-12, 130e-12), DRIVER, ideal_cal(period))
        probes = {k: (2.0 - k) * 1e-12 for k in range(8)}
        plan = ts.boundary_plan(period, (100e-12, 130e-12), probes, sweep["trains"], sweep["pulse"])
        for k in range(8):
            p, probe = sweep["trains"][f"k{k}"]
            for tag, sign in (("e", -1), ("l", 1)):
                source, delay = plan["trains"][f"k{k}{tag}"]
                self.assertEqual(source, p)
                # the probe landed probes[k] from the crossing: move by the difference
                self.assertAlmostEqual(delay - probe, sign * ts.SHIFT - probes[k], delta=1e-16)


if __name__ == "__main__":
    unittest.main()
