"""Random-jitter estimate of the blocks bench: cases of known answer"""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import edges  # noqa: E402
import jitter  # noqa: E402

T = 1.5e-9
KT_27C = 1.380649e-23 * 300.15


class CycleIntegrals(unittest.TestCase):
    def test_constant_sensitivity_and_noise(self):
        x = np.sort(np.random.default_rng(3).uniform(0, 1, 24))
        h, s = 300.0, 4e-23
        got = jitter.white_period_variance(x, np.full(24, h), np.full(24, s), T, 8)
        self.assertAlmostEqual(got / (8 * h ** 2 * s / 2 * T), 1.0, places=9)

    def test_sine_sensitivity_halves_the_variance(self):
        x = (np.arange(32) + 0.5) / 32
        h = 400.0 * np.sin(2 * np.pi * x)
        got = jitter.white_period_variance(x, h, np.full(32, 1e-22), T, 1)
        self.assertAlmostEqual(got / (400.0 ** 2 * 1e-22 / 2 * T / 2), 1.0, places=6)

    def test_noise_only_where_sensitive(self):
        # h and S each nonzero on half the cycle: the product vanishes, whatever their sizes
        x = (np.arange(40) + 0.5) / 40
        h = np.where(x < 0.5, 500.0, 0.0)
        s = np.where(x < 0.5, 0.0, 1e-22)
        self.assertLess(jitter.white_period_variance(x, h, s, T, 8), 1e-3 * 8 * 500.0 ** 2 * 1e-22 * T)

    def test_bad_samples_fail(self):
        with self.assertRaises(jitter.JitterError):
            jitter.cycle_integral([0.1, 0.5], [1, 2], T)
        with self.assertRaises(jitter.JitterError):
            jitter.cycle_integral([0.1, 0.5, 1.2], [1, 2, 3], T)
        with self.assertRaises(jitter.JitterError):
            jitter.white_period_variance([0.1, 0.4, 0.7], [1, 1, 1], [1e-22, -1e-22, 1e-22], T, 8)

    def test_flicker_gain(self):
        x = (np.arange(16) + 0.5) / 16
        h = np.where(x < 0.5, 200.0, -200.0)
        got = jitter.flicker_gain(x, h, np.full(16, 1e-18), T, 8)
        self.assertAlmostEqual(got / (8 * (200.0 * 1e-9) ** 2), 1.0, places=9)


class Spectra(unittest.TestCase):
    def test_white_frequency_noise_random_walk(self):
        # single-sided S_y = h0 gives var[x(t + tau) - x(t)] = h0 tau / 2
        h0, tau = 1e-20, 6.25e-9
        got = jitter.interval_variance(lambda f: np.full_like(f, h0), tau, f_low=1e-2)
        self.assertAlmostEqual(got / (h0 * tau / 2), 1.0, places=2)

    def test_loop_corner_removes_slow_noise(self):
        tau = 6.25e-9
        free = jitter.interval_variance(lambda f: 1e-12 / f, tau, 0.0, f_low=1e3)
        tracked = jitter.interval_variance(lambda f: 1e-12 / f, tau, 1e5, f_low=1e3)
        self.assertLess(tracked, free)
        self.assertGreater(tracked, 0.3 * free)

    def test_noise_fit(self):
        f = np.logspace(3, 9, 13)
        a, b = 3e-18, 4e-23
        got_a, got_b = jitter.fit_noise(f, np.sqrt(a / f + b))
        self.assertAlmostEqual(got_a / a, 1.0, places=6)
        self.assertAlmostEqual(got_b / b, 1.0, places=6)

    def test_garbled_spectrum_fails(self):
        f = np.logspace(3, 9, 13)
        with self.assertRaises(jitter.JitterError):
            jitter.fit_noise(f[:2], np.ones(2))
        with self.assertRaises(jitter.JitterError):
            jitter.fit_noise(f, np.full(13, np.nan))
        with self.assertRaises(jitter.JitterError):
            jitter.fit_noise(f, np.sqrt(1e-15 / f))


class Shifts(unittest.TestCase):
    def windows(self, shifts, kicks, period=1.6e-9, noise=0.0, seed=4):
        rng = np.random.default_rng(seed)
        starts = [0.2e-9 + m * period for m in range(3)]
        starts += [k + 0.6 * period for k in kicks]
        out = []
        for w in starts:
            n = round((w - 0.1e-9) / period)
            moved = sum(s for s, k in zip(shifts, kicks) if k < w)
            out.append((w, 0.1e-9 + n * period + moved + rng.normal(0, noise), n))
        return out

    def test_known_shifts_both_signs(self):
        kicks = [5e-9 + 2.4e-9 * j for j in range(6)]
        want = np.array([0.3, -0.8, 0.05, 1.1, -0.2, 0.6]) * 1e-12
        got, period, scatter = jitter.edge_shifts(self.windows(want, kicks, noise=2e-15), kicks)
        self.assertLess(np.max(np.abs(got - want)), 1e-14)
        self.assertAlmostEqual(period / 1.6e-9, 1.0, places=5)

    def test_kick_without_a_window_fails(self):
        kicks = [5e-9, 5.1e-9]
        with self.assertRaises(jitter.JitterError):
            jitter.edge_shifts(self.windows([1e-13, 1e-13], kicks[:1]), kicks)

    def test_phase_of_kicks(self):
        x = jitter.kick_phases([1.3e-9, 3.4e-9], [0.1e-9, 0.0], 0.0, 1e-9)
        self.assertAlmostEqual(x[0], 0.3, places=9)
        self.assertAlmostEqual(x[1], 0.3, places=9)


class Kicks(unittest.TestCase):
    def test_plan_covers_the_cycle_evenly_in_a0s_frame(self):
        import ringnoise
        plan = ringnoise.kick_plan(0.0, 1.0, 20, 4, 1e-15, 1.45)
        base = [(n, t) for n, t, q in plan if q == 1e-15]
        turned = np.sort([(t % 1 - ringnoise.PLAN_OFFSET[n] / 8) % 1 for n, t in base])
        self.assertTrue(np.allclose(np.diff(turned), 1 / 20))
        times = [t for _, t, _ in plan]
        self.assertGreaterEqual(min(np.diff(times)), 1.45 - 1e-9)
        doubled = [j for j, (_, _, q) in enumerate(plan) if q == 2e-15]
        self.assertEqual(len(doubled), 4)
        for j in doubled:
            self.assertEqual(plan[j][0], plan[j - 1][0])
            self.assertAlmostEqual(plan[j][1] % 1, plan[j - 1][1] % 1, places=9)


    def test_pulse_area_is_the_charge(self):
        pts = np.array(jitter.kick_pulse(1e-9, 2e-15))
        self.assertAlmostEqual(np.trapezoid(pts[:, 1], pts[:, 0]) / 2e-15, 1.0, places=9)

    def test_overlapping_pulses_fail(self):
        with self.assertRaises(jitter.JitterError):
            jitter.pwl_text([jitter.kick_pulse(1e-9, 1e-15), jitter.kick_pulse(1.005e-9, 1e-15)])


class Simulated(unittest.TestCase):
    """The kick source and the held-node noise deck, each in ngspice on a circuit of known answer."""

    def ngspice(self, deck):
        folder = Path(tempfile.mkdtemp(prefix="test_jitter_"))
        (folder / "t.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        return folder

    def test_charge_kick_moves_a_ramp_crossing(self):
        # 10 uA into 100 fF crosses 0.9 V at 9 ns; 1 fC at 2 ns moves it by -q/I = -100 ps
        q = 1e-15
        kick = jitter.pwl_text([jitter.kick_pulse(2e-9, q)])
        folder = self.ngspice("\n".join([
            "* kick on a ramp", "I1 0 x DC 10u", "C1 x 0 100f", f"Ik 0 x {kick}",
            "I0 0 y DC 10u", "C0 y 0 100f", ".ic v(x)=0 v(y)=0", ".options method=trap reltol=1e-6",
            ".control", "tran 1p 12n 0 2p uic", "wrdata ramp.dat v(x) v(y)", ".endc", ".end"]))
        data = np.loadtxt(folder / "ramp.dat")
        kicked = edges.crossings(data[:, 0], data[:, 1], 0.9)[0]
        plain = edges.crossings(data[:, 2], data[:, 3], 0.9)[0]
        self.assertAlmostEqual((kicked - plain) / (-q / 10e-6), 1.0, places=3)

    def test_held_resistor_noise_is_4kT_over_R(self):
        sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
        import ringnoise
        folder = Path(tempfile.mkdtemp(prefix="test_jitter_"))
        (folder / "header.spice").write_text(".temp 27\n")
        (folder / "cells.spice").write_text("* no cells\n")
        saved = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                          SIGNOFF_NETLIST=str(folder / "cells.spice"))
        try:
            got = ringnoise.held_noise("r", "R1 x 0 10k\nR2 y x 3k", {"x": "x", "y": "y"},
                                       [{"x": 0.4, "y": 0.1}, {"x": 0.4, "y": 0.1}], ["x", "y"])
        finally:
            for k, v in saved.items():
                if v is None:
                    os.environ.pop(k, None)
                else:
                    os.environ[k] = v
        self.assertAlmostEqual(got[0][1][0] ** 2 / (4 * KT_27C * (1 / 10e3 + 1 / 3e3)), 1.0, places=3)
        self.assertAlmostEqual(got[1][1][0] ** 2 / (4 * KT_27C / 3e3), 1.0, places=3)


if __name__ == "__main__":
    unittest.main(verbosity=2)
