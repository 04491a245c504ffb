"""Known answers for the loop bench's measurements (bench/loop/closedloop.py)"""
import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "bench"), str(ROOT / "bench" / "loop")]

import closedloop as cl            # noqa: E402
from model.dco import frequency    # noqa: E402
from model.fit import load         # noqa: E402
from model.phase import sample     # noqa: E402

T_REF = cl.T_REF


def dco_edges(f_of_cycle, cycles, t0=0.0, per_ref=None):
    """Rising edges of a DCO whose frequency is f_of_cycle[n] over reference cycle n."""
    edges, t, phase = [], t0, 0.0
    for n in range(cycles):
        f = f_of_cycle[n]
        end = t0 + (n + 1) * T_REF
        nxt = np.ceil(phase + 1e-12)
        while True:
            te = t + (nxt - phase) / f
            if te >= end:
                break
            edges.append(te)
            nxt += 1
        phase += f * (end - t)
        t = end
    return np.array(edges)


def record(f_of_cycle, cycles, tamper=None, delay=0.0):
    """A run record as run_record makes it: ref edges, DCO edges, logged TDC words.

    The TDC samples DELAY (in DCO cycles) after each reference edge."""
    ref = np.arange(1, cycles + 1) * T_REF + 0.3e-9
    dco = dco_edges(f_of_cycle, cycles + 2, t0=0.0)
    phase = cl.dco_phase(dco)(ref)
    words = [sample(p + delay) for p in phase]
    if tamper:
        tamper(words)
    # The row at edge n holds the sample of edge n - 1
    log = {"edge": np.arange(1, cycles), "tdc_q": np.array(words[:-1])}
    return {"ref": ref, "dco": dco, "log": log, "ref_index": np.arange(1, cycles)}


class CountCheck(unittest.TestCase):
    def setUp(self):
        # Unequal cycles, so a sample taken against the wrong edge shows
        self.f = 640e6 * (1 + 0.03 * np.sin(np.arange(40)))

    def test_clean_counts(self):
        errors, diff = cl.count_errors(record(self.f, 30))
        self.assertEqual(errors, 0)
        self.assertLess(np.max(np.abs(diff)), 1.0)

    def test_one_count_off(self):
        def bump(words):
            words[12] = words[12] ^ (1 << 8) ^ (1 << 14)     # A's and B's LSB
        errors, diff = cl.count_errors(record(self.f, 30, bump))
        self.assertGreaterEqual(errors, 1)
        self.assertGreaterEqual(np.max(np.abs(diff)), 7)

    def test_first_sample(self):
        def bump(words):
            words[0] = words[0] ^ (1 << 8) ^ (1 << 14)
        rec = record(self.f, 30, bump)
        errors, diff = cl.count_errors(rec, first=0)
        self.assertGreaterEqual(errors, 1)
        self.assertEqual(len(diff), 28)
        errors, diff = cl.count_errors(rec, first=1)
        self.assertEqual(errors, 0)
        self.assertEqual(len(diff), 27)

    def test_wrong_edge(self):
        rec = record(self.f, 30)
        rec["ref_index"] = rec["ref_index"] + 1
        rec["ref"] = np.append(rec["ref"], rec["ref"][-1] + T_REF)
        errors, _ = cl.count_errors(rec)
        self.assertGreater(errors, 5)


class Correction(unittest.TestCase):
    def test_toward_target_from_below(self):
        f = 636.8e6 + np.arange(10) * 0.3e6
        self.assertEqual(cl.wrong_sign(f, 636.8e6), 0)
        late = np.concatenate([np.full(6, 636.8e6), 637e6 + np.arange(4) * 0.3e6])
        self.assertEqual(cl.wrong_sign(late, 636.8e6), 3)    # cycles 4, 5 and 6 unmoved

    def test_away_from_target(self):
        f = 636.8e6 - np.arange(1, 11) * 0.3e6
        self.assertEqual(cl.wrong_sign(f, 636.8e6), 7)

    def test_from_above(self):
        f = 643.2e6 - np.arange(1, 11) * 0.3e6
        self.assertEqual(cl.wrong_sign(f, 643.2e6), 0)
        self.assertEqual(cl.wrong_sign(f[::-1] + 6e6, 643.2e6), 7)

    def test_short_run_fails(self):
        with self.assertRaises(SystemExit):
            cl.wrong_sign(np.full(6, 641e6), 636.8e6)


class CycleFigures(unittest.TestCase):
    def rec(self, f, switch=3):
        cycles = len(f)
        ref = np.arange(cycles + 1) * T_REF + 1e-9
        dco = dco_edges(np.concatenate([f[:1], f, f[-1:]]), cycles + 2, t0=ref[0] - T_REF)
        return {"ref": np.concatenate([ref[0] - T_REF * np.arange(switch, 0, -1), ref]),
                "dco": dco, "switch": switch}

    def test_offset(self):
        f = np.full(48, 640e6 * 1.002)
        out = cl.cycle_figures(self.rec(f, 0), 48)
        self.assertAlmostEqual(out["freq_error_pct"], 0.2, places=4)
        self.assertAlmostEqual(out["start_error_pct"], 0.2, places=4)
        self.assertEqual(out["settle_cycles"], 0.0)

    def test_settling_known(self):
        # Error -2 %, -0.8 %, -0.32 %, ...: the 0.5 % band is crossed 0.625
        # into cycle 3. Phase is linear between ph0 edges, so the cycles' own
        # figures are good to about 0.05 %.
        err = -0.02 * 0.4 ** np.arange(48)
        out = cl.cycle_figures(self.rec(640e6 * (1 + err), 0), 48)
        self.assertAlmostEqual(out["settle_cycles"], 2.625, delta=0.1)
        self.assertAlmostEqual(out["start_error_pct"], -2.0, delta=0.05)
        self.assertLess(abs(out["freq_error_pct"]), 1e-6)

    def test_never_settles(self):
        f = np.full(48, 640e6 * 0.99)
        out = cl.cycle_figures(self.rec(f, 0), 48)
        self.assertEqual(out["settle_cycles"], float("inf"))
        with self.assertRaises(SystemExit):
            cl.mismatch_pct(10.0, out["settle_cycles"])

    def test_short_run_fails(self):
        with self.assertRaises(SystemExit):
            cl.cycle_figures(self.rec(np.full(20, 640e6), 0), 48)


class Preset(unittest.TestCase):
    def test_frequency_between_edges(self):
        # Switch at edge 3: the preset code runs from edge 2 to edge 5
        f = np.concatenate([np.full(4, 636.8e6), np.full(4, 700e6)])
        rec = CycleFigures().rec(f, 0)
        rec["log"] = {"edge": np.arange(1, 9), "we": np.zeros(8)}
        rec["ref_index"] = np.arange(0, 8)
        rec["switch_row"] = 2
        self.assertAlmostEqual(cl.preset_frequency(rec) / 636.8e6, 1, delta=1e-3)
        rec["switch_row"] = 3
        self.assertGreater(cl.preset_frequency(rec), 640e6)

    def test_fit_exact_in_its_band(self):
        dco = {"band": 14, "c": 520, "f_at_c": 628.6e6, "lsb_hz": 158.5e3, "dband_hz": 25e6}
        fit = cl.dco_fit(dco)
        self.assertAlmostEqual(fit["f0_hz"] + 14 * 25e6 + 511 * 158.5e3, 628.6e6 - 9 * 158.5e3)
        dco["dband_hz"] = 60e6
        with self.assertRaises(SystemExit):
            cl.dco_fit(dco)


class CodePreset(unittest.TestCase):
    def test_band_and_fine_bits(self):
        lines = cl.code_preset(17, 398, 1.8)
        self.assertEqual(len(lines), 15)
        held = {}
        for line in lines:
            for item in line.split()[1:]:
                node, value = item.split("=")
                held[node] = float(value)
        band = sum(1 << k for k in range(5) if held[f"v(xtop.band{k})"] == 1.8)
        fine = sum(1 << k for k in range(10) if held[f"v(xtop.fine{k})"] == 1.8)
        self.assertEqual((band, fine), (17, 398))
        self.assertEqual(held["v(xtop.xcode.xb0.s1)"], 0.0)
        self.assertEqual(held["v(xtop.xcode.xb1.s1)"], 1.8)
        self.assertEqual(held["v(xtop.xcode.xf9.sl)"], 0.0)


class RingStart(unittest.TestCase):
    def test_steady_and_starting(self):
        steady = np.arange(0, 60e-9, 1 / 636e6)
        self.assertTrue(cl.ring_steady(steady, 20e-9))
        slow = np.concatenate([[2.8e-9, 8.1e-9, 12.1e-9], 12.1e-9 + np.arange(1, 70) / 636e6])
        self.assertFalse(cl.ring_steady(slow, 15e-9))
        self.assertTrue(cl.ring_steady(slow, 30e-9))
        self.assertFalse(cl.ring_steady(np.array([1e-9, 2e-9]), 20e-9))


class Power(unittest.TestCase):
    def test_constant_and_ramp(self):
        t = np.linspace(0, 100e-9, 1001)
        self.assertAlmostEqual(cl.average_power(t, np.full_like(t, -3e-3), 1.8, 10e-9, 90e-9),
                               5.4e-3, places=9)
        ramp = -1e-3 * t / 100e-9
        # Mean of 0.2..0.8 mA over [20, 80] ns is 0.5 mA
        self.assertAlmostEqual(cl.average_power(t, ramp, 2.0, 20e-9, 80e-9), 1e-3, places=9)

    def test_window_outside_fails(self):
        t = np.linspace(0, 100e-9, 11)
        with self.assertRaises(SystemExit):
            cl.average_power(t, -np.ones_like(t), 1.8, 50e-9, 120e-9)

    def test_outputs_running(self):
        dco = np.arange(0, 250e-9, 1 / 640e6)
        self.assertTrue(cl.outputs_running(dco[::4], dco, 0, 200e-9))
        self.assertFalse(cl.outputs_running(dco[::8], dco, 0, 200e-9))
        self.assertFalse(cl.outputs_running(np.array([]), dco, 0, 200e-9))


class Gains(unittest.TestCase):
    def test_nominal(self):
        # K = 0.036 eighth a code gives the logic's nominal Ki of 3.0 (mantissa 12, shift 3)
        gain = cl.gains(0.036 * cl.F_REF / 8)
        self.assertEqual(gain["word"], 0x3C)
        self.assertAlmostEqual(gain["ki"], 3.0)

    def test_double_gain_halves_ki(self):
        self.assertAlmostEqual(cl.gains(2 * 0.036 * cl.F_REF / 8)["ki"], 1.5)


class Mismatch(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(cl.mismatch_pct(11.0, 10.0), 10.0)
        self.assertAlmostEqual(cl.mismatch_pct(9.0, 10.0), 10.0)
        self.assertAlmostEqual(cl.mismatch_pct(10.0, 8.0), 25.0)


class TdcPhase(unittest.TestCase):
    def setUp(self):
        self.f = 640e6 * (1 + 0.03 * np.sin(np.arange(40)))

    def offset(self, rec, edge, delay):
        """Distance, in eighths round the circle, of the found fraction from the true one."""
        found, spread = cl.tdc_phase(rec, edge)
        true = (8 * (cl.dco_phase(rec["dco"])(rec["ref"][edge:edge + 1])[0] + delay)) % 1.0
        return abs((found - true + 0.5) % 1.0 - 0.5), spread

    def test_known_delay(self):
        for delay in (0.0, 0.3 / 8, 0.85 / 8, 2.6 / 8):
            miss, spread = self.offset(record(self.f, 20, delay=delay), 3, delay)
            self.assertLess(spread, 0.3)
            self.assertLessEqual(miss, spread / 2 + 0.01)

    def test_one_word_off_is_outvoted(self):
        def bump(words):
            words[9] = words[9] ^ (1 << 8) ^ (1 << 14)
        miss, spread = self.offset(record(self.f, 20, bump, delay=0.4 / 8), 3, 0.4 / 8)
        self.assertLessEqual(miss, spread / 2 + 0.01)

    def test_too_few_samples_fail(self):
        with self.assertRaises(SystemExit):
            cl.tdc_phase(record(self.f, 20), 18)


class ModelPhase(unittest.TestCase):
    def test_model_starts_at_the_phase_asked(self):
        folder = Path(tempfile.mkdtemp())
        dco = {"band": 17, "c": 398, "f_at_c": 635.1e6, "lsb_hz": 103.3e3,
               "f_band_hz": list(250e6 + 23e6 * np.arange(32))}
        cl.write_fit(folder / "fit.json", "tt", 1.8, 27, dco, "test")
        word = cl.gains(103.3e3)["word"]
        for phase in (0.3, 0.85):
            result = cl.model_settling(folder / "fit.json", 17, 398, word, folder / f"m{phase}",
                                       cycles=cl.PAIR_CYCLES, phase=phase)
            self.assertAlmostEqual(result["start_phase"], phase, places=6)
            self.assertEqual(len(result["f_hz"]), cl.PAIR_CYCLES)
            self.assertAlmostEqual(result["f_hz"][0] / 635.1e6, 1, delta=1e-6)


class ResponseMismatch(unittest.TestCase):
    def setUp(self):
        # From 0.5 % below target, correcting a fifth of what is left from cycle 4 on
        self.f_start = cl.F_TARGET * 0.995
        error = -0.005 * 0.8 ** np.maximum(np.arange(1, 11) - 3, 0)
        self.run = cl.F_TARGET * (1 + error)

    def test_same_response(self):
        self.assertEqual(cl.response_mismatch(self.run, self.run.copy(), self.f_start), (0.0, 0.0))

    def test_known_answer(self):
        model = self.run.copy()
        model[4] += 0.1 * (cl.F_TARGET - self.f_start)
        model[7] -= 0.05 * (cl.F_TARGET - self.f_start)
        largest, rms = cl.response_mismatch(self.run, model, self.f_start)
        self.assertAlmostEqual(largest, 10.0, places=6)
        self.assertAlmostEqual(rms, 100 * np.sqrt((0.1 ** 2 + 0.05 ** 2) / 10), places=6)

    def test_swapped_sign(self):
        mirror = 2 * cl.F_TARGET - self.run
        largest, _ = cl.response_mismatch(self.run, mirror, self.f_start)
        self.assertAlmostEqual(largest, 200.0, places=6)

    def test_double_correction(self):
        model = self.f_start + 2 * (self.run - self.f_start)
        largest, _ = cl.response_mismatch(self.run, model, self.f_start)
        moved = (self.run - self.f_start) / (cl.F_TARGET - self.f_start)
        self.assertAlmostEqual(largest, 100 * moved.max(), places=6)
        self.assertGreater(largest, 50.0)

    def test_from_above(self):
        f_start = cl.F_TARGET * 1.005
        run = 2 * cl.F_TARGET - self.run
        model = run.copy()
        model[2] -= 0.2 * (f_start - cl.F_TARGET)
        self.assertAlmostEqual(cl.response_mismatch(run, model, f_start)[0], 20.0, places=6)

    def test_missing_cycle_fails(self):
        with self.assertRaises(SystemExit):
            cl.response_mismatch(self.run, self.run[:9], self.f_start)
        with self.assertRaises(SystemExit):
            cl.response_mismatch([], [], self.f_start)

    def test_garbled_input_fails(self):
        broken = self.run.copy()
        broken[3] = np.nan
        for run, model, start in ((broken, self.run, self.f_start),
                                  (self.run, ["x"] * 10, self.f_start),
                                  (self.run, self.run, None),
                                  (self.run, self.run, cl.F_TARGET),
                                  (self.run, self.run, float("inf"))):
            with self.assertRaises(SystemExit):
                cl.response_mismatch(run, model, start)


class Window(unittest.TestCase):
    def test_known_frequency(self):
        edges = np.arange(0, 40e-9, 1 / 633.3e6)
        whole, first, second = cl.window_frequency(edges, 2e-9, 38e-9)
        for f in (whole, first, second):
            self.assertAlmostEqual(f / 633.3e6, 1, places=9)

    def test_too_few_edges(self):
        self.assertTrue(np.isnan(cl.window_frequency(np.array([1e-9]), 0, 2e-9)[0]))


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, text):
        path = self.folder / "loop_edges.txt"
        path.write_text(text)
        return path

    def test_rows(self):
        path = self.write("# header\n1000 0 0 6 0 16 512 0 0 0 0 0\n26000 1 1 3 14848 14 512 1 0 0 9 7\n")
        log = cl.read_edges(path)
        self.assertEqual(list(log["edge"]), [0, 1])
        self.assertEqual(log["data"][1], 14848)

    def test_unknown_before_release_skipped(self):
        log = cl.read_edges(self.write("1000 0 0 6 0 x x 0 0 0 x 0\n26000 1 0 6 0 14 512 1 0 0 9 7\n"))
        self.assertEqual(list(log["edge"]), [1])

    def test_unknown_after_release_fails(self):
        with self.assertRaises(SystemExit):
            cl.read_edges(self.write("26000 1 0 6 0 14 x 1 0 0 9 7\n"))

    def test_short_row_fails(self):
        with self.assertRaises(SystemExit):
            cl.read_edges(self.write("26000 1 0 6 0 14 512\n"))

    def test_missing_fails(self):
        with self.assertRaises(SystemExit):
            cl.read_edges(self.folder / "none.txt")

    def test_fit_is_read_by_the_model(self):
        dco = {"band": 14, "c": 520, "f_at_c": 627.0e6, "lsb_hz": 0.17e6,
               "f_band_hz": list(250e6 + 27e6 * np.arange(32))}
        path = self.folder / "fit.json"
        cl.write_fit(path, "tt", 1.8, 27, dco, "test")
        fit = load(path)
        self.assertAlmostEqual(frequency(fit, 14, 520), 627.0e6, delta=1)
        self.assertAlmostEqual(frequency(fit, 14, 584) - frequency(fit, 14, 520), 64 * 0.17e6,
                               delta=1)
        self.assertEqual(json.loads(path.read_text())["made_by"], "test")

    def test_fit_carries_follow_the_linear_code(self):
        dco = {"band": 14, "c": 520, "f_at_c": 627.0e6, "lsb_hz": 0.17e6,
               "f_band_hz": list(250e6 + 27e6 * np.arange(32))}
        path = self.folder / "fit.json"
        written = cl.write_fit(path, "tt", 1.8, 27, dco, "test")
        self.assertEqual(written["carry_codes"], [3, 7, 15, 31, 63, 127, 255, 511])
        self.assertEqual(len(written["carry_hz"]), len(written["bit_bands"]))
        fit = load(path)
        for band, row in zip(fit["bit_bands"], fit["carry_hz"]):
            self.assertEqual(len(row), 8)
            for code, offset in zip(fit["carry_codes"], row):
                self.assertAlmostEqual(offset, code * 0.17e6, delta=1e-3)
                self.assertAlmostEqual(frequency(fit, band, code) - frequency(fit, band, 0),
                                       offset, delta=1)


if __name__ == "__main__":
    unittest.main()
