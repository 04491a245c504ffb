"""Known answers for the loop figures of model/measure.py."""
import unittest

import numpy as np
from scipy.signal import lfilter

from model import measure
from model.measure import MeasureError

F_REF = 40e6
T_REF = 1 / F_REF


def first_order_steps(g, f_step, cycles, signs):
    """Per-cycle frequency of T(z) = g z^-1 / (1 - (1 - g) z^-1) under alternating target steps."""
    target = np.concatenate([np.full(cycles, f_step * (sign > 0)) for sign in signs])
    target = np.concatenate([np.zeros(cycles), target])
    f = lfilter([0, g], [1, -(1 - g)], target)
    steps = [(cycles * (i + 1), sign) for i, sign in enumerate(signs)]
    return f, steps


class LockTime(unittest.TestCase):
    def setUp(self):
        self.t_end = T_REF * np.arange(1, 401)
        self.f = np.where(np.arange(400) < 100, 600e6, 640e6)
        self.lock = (np.arange(400) >= 150).astype(int)

    def test_known_answer(self):
        total, t_freq, t_flag = measure.lock_time(self.t_end, self.f, 640e6, self.lock, 0.0)
        self.assertAlmostEqual(t_freq, 100 * T_REF)
        self.assertAlmostEqual(t_flag, 151 * T_REF)
        self.assertAlmostEqual(total, 151 * T_REF)

    def test_worst_of_flag_and_frequency_both_orders(self):
        late_freq = np.where(np.arange(400) < 300, 600e6, 640e6)
        total, _, _ = measure.lock_time(self.t_end, late_freq, 640e6, self.lock, 0.0)
        self.assertAlmostEqual(total, 300 * T_REF)
        total, _, _ = measure.lock_time(self.t_end, self.f, 640e6, np.ones(400), 0.0)
        self.assertAlmostEqual(total, 100 * T_REF)

    def test_counts_from_release(self):
        total, _, _ = measure.lock_time(self.t_end, self.f, 640e6, self.lock, 50 * T_REF)
        self.assertAlmostEqual(total, 101 * T_REF)

    def test_excursion_after_lock_moves_it(self):
        f = self.f.copy()
        f[250] = 640e6 * 1.003
        total, _, _ = measure.lock_time(self.t_end, f, 640e6, self.lock, 0.0)
        self.assertAlmostEqual(total, 250 * T_REF)
        f[250] = 640e6 * 1.002
        total, _, _ = measure.lock_time(self.t_end, f, 640e6, self.lock, 0.0)
        self.assertAlmostEqual(total, 151 * T_REF)

    def test_unlocked_end_fails(self):
        f = self.f.copy()
        f[-1] = 600e6
        with self.assertRaises(MeasureError):
            measure.lock_time(self.t_end, f, 640e6, self.lock, 0.0)
        with self.assertRaises(MeasureError):
            measure.lock_time(self.t_end, self.f, 640e6, np.zeros(400), 0.0)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            measure.lock_time(self.t_end, self.f[:-1], 640e6, self.lock, 0.0)
        with self.assertRaises(MeasureError):
            measure.lock_time([], [], 640e6, [], 0.0)
        f = self.f.copy()
        f[10] = np.nan
        with self.assertRaises(MeasureError):
            measure.lock_time(self.t_end, f, 640e6, self.lock, 0.0)


class Bandwidth(unittest.TestCase):
    def test_first_order_formula(self):
        self.assertAlmostEqual(measure.first_order_bandwidth(0.125, F_REF) / 1e3, 851, delta=1)

    def test_known_answer_from_steps(self):
        f, steps = first_order_steps(0.125, 0.625e6, 200, [1, -1, 1, -1])
        h = measure.impulse_response(f, steps, 0.625e6, 150)
        self.assertAlmostEqual(measure.bandwidth(h, F_REF) / 1e3, 851, delta=2)

    def test_gain_doubled_moves_it(self):
        f, steps = first_order_steps(0.25, 0.625e6, 200, [1, -1])
        h = measure.impulse_response(f, steps, 0.625e6, 150)
        expected = measure.first_order_bandwidth(0.25, F_REF)
        self.assertAlmostEqual(measure.bandwidth(h, F_REF) / expected, 1, delta=0.005)
        self.assertGreater(expected, 1.8 * measure.first_order_bandwidth(0.125, F_REF))

    def test_slow_gear(self):
        f, steps = first_order_steps(0.015, 0.625e6, 1500, [1, -1])
        h = measure.impulse_response(f, steps, 0.625e6, 1400)
        expected = measure.first_order_bandwidth(0.015, F_REF)
        self.assertAlmostEqual(measure.bandwidth(h, F_REF) / expected, 1, delta=0.01)

    def test_quantisation_noise(self):
        f, steps = first_order_steps(0.125, 0.625e6, 200, [1, -1] * 8)
        phase_error = np.random.default_rng(3).uniform(0, 1, len(f) + 1)
        noisy = f + 0.3 * 0.625e6 * np.diff(phase_error)
        h = measure.impulse_response(noisy, steps, 0.625e6, 160)
        self.assertAlmostEqual(measure.bandwidth(h, F_REF) / 1e3, 851, delta=30)

    def test_disturbance_step(self):
        g = 0.125
        offset = np.concatenate([np.zeros(200), np.tile(np.repeat([0.625e6, 0.0], 200), 4)])
        f = lfilter([1, -1], [1, -(1 - g)], offset)
        steps = [(200 * (i + 1), 1 if i % 2 == 0 else -1) for i in range(8)]
        h = measure.impulse_response(f, steps, 0.625e6, 150, disturbance=True)
        self.assertAlmostEqual(measure.bandwidth(h, F_REF) / 1e3, 851, delta=2)
        with self.assertRaises(MeasureError):
            measure.bandwidth(measure.impulse_response(f, steps, 0.625e6, 150), F_REF)
        early = [(k - 1, sign) for k, sign in steps]
        h_early = measure.impulse_response(f, early, 0.625e6, 150, disturbance=True)
        try:
            self.assertGreater(abs(measure.bandwidth(h_early, F_REF) / 851e3 - 1), 0.1)
        except MeasureError:
            pass

    def test_swapped_sign_fails(self):
        f, steps = first_order_steps(0.125, 0.625e6, 200, [1, -1])
        wrong = [(k, -sign) for k, sign in steps]
        h = measure.impulse_response(f, wrong, 0.625e6, 150)
        with self.assertRaises(MeasureError):
            measure.bandwidth(h, F_REF)

    def test_step_position_off_by_room_fails(self):
        f, steps = first_order_steps(0.125, 0.625e6, 200, [1])
        with self.assertRaises(MeasureError):
            measure.impulse_response(f, steps, 0.625e6, 250)
        with self.assertRaises(MeasureError):
            measure.impulse_response(f, [], 0.625e6, 50)


class Recovery(unittest.TestCase):
    def test_known_answer(self):
        t_end = T_REF * np.arange(1, 1001)
        t_event = 200 * T_REF
        error = np.where(t_end > t_event, -0.05 * np.exp(-(t_end - t_event) / 400e-9), 0)
        f = 640e6 * (1 + error)
        expected = 400e-9 * np.log(0.05 / 0.005)
        got = measure.recovery_time(t_end, f, 640e6, t_event)
        self.assertAlmostEqual(got / expected, 1, delta=0.01)

    def test_upward_error_counts_too(self):
        t_end = T_REF * np.arange(1, 101)
        f = np.full(100, 640e6)
        f[40:60] = 640e6 * 1.01
        got = measure.recovery_time(t_end, f, 640e6, 10 * T_REF)
        self.assertAlmostEqual(got, 50 * T_REF, delta=0.6 * T_REF)

    def test_never_back_fails(self):
        t_end = T_REF * np.arange(1, 101)
        with self.assertRaises(MeasureError):
            measure.recovery_time(t_end, np.full(100, 600e6), 640e6, 10 * T_REF)


class Settling(unittest.TestCase):
    def test_known_answer(self):
        n = np.arange(1, 49)
        f = 640e6 * (1 - 0.02 * 0.7 ** n)
        expected = np.log(0.005 / 0.02) / np.log(0.7)
        self.assertAlmostEqual(measure.settling_cycles(f, 640e6), expected, delta=0.25)

    def test_overshoot_sets_last_crossing(self):
        f = np.full(48, 640e6)
        f[:3] = 640e6 * 0.98
        f[9] = 640e6 * 1.007
        self.assertAlmostEqual(measure.settling_cycles(f, 640e6), 10 + 0.002 / 0.007, delta=1e-6)

    def test_unsettled_fails(self):
        with self.assertRaises(MeasureError):
            measure.settling_cycles(np.full(48, 600e6), 640e6)


class Overshoot(unittest.TestCase):
    def test_known_answer_and_zero(self):
        t_end = T_REF * np.arange(1, 101)
        f = np.full(100, 640e6)
        f[70] = 640e6 * 1.003
        f[20] = 640e6 * 1.009
        self.assertAlmostEqual(measure.overshoot_pct(t_end, f, 640e6, 50 * T_REF), 0.3, delta=1e-9)
        self.assertAlmostEqual(measure.overshoot_pct(t_end, f, 640e6, 0), 0.9, delta=1e-9)
        self.assertEqual(measure.overshoot_pct(t_end, f * 0.99, 640e6, 50 * T_REF), 0.0)

    def test_nothing_after_event_fails(self):
        t_end = T_REF * np.arange(1, 11)
        with self.assertRaises(MeasureError):
            measure.overshoot_pct(t_end, np.full(10, 640e6), 640e6, 1.0)


class Jitter(unittest.TestCase):
    def test_period_rms(self):
        periods = np.tile([6.25e-9 + 2e-12, 6.25e-9 - 2e-12], 50)
        rises = np.concatenate([[0], np.cumsum(periods)])
        self.assertAlmostEqual(measure.period_rms(rises) / 2e-12, 1, delta=1e-6)
        with self.assertRaises(MeasureError):
            measure.period_rms(rises[::-1])
        with self.assertRaises(MeasureError):
            measure.period_rms([0.0, 1.0])

    def test_code_parts(self):
        rng = np.random.default_rng(5)
        e = rng.integers(-1, 2, 2000).astype(float)
        dither = rng.integers(0, 2, 2000) - 0.5
        fine = 480 + np.concatenate([[0, 0], 2.5 * e[:-2]]) + dither
        a, kp_part, rest = measure.code_parts(fine, e, 2)
        self.assertAlmostEqual(a, 2.5, delta=0.1)
        self.assertAlmostEqual(np.std(rest), 0.5, delta=0.03)
        a_wrong, _, _ = measure.code_parts(fine, e, 1)
        self.assertLess(abs(a_wrong), 0.3)

    def test_shifts_per_period(self):
        rises = np.array([0.0, 10.0, 20.0, 30.0])
        shifts = [(5.0, 1.0), (10.0, 2.0), (10.5, -4.0), (35.0, 9.0), (-1.0, 9.0)]
        np.testing.assert_allclose(measure.shifts_per_period(rises, shifts), [3.0, -4.0, 0.0])
        np.testing.assert_allclose(measure.shifts_per_period(rises, []), [0.0, 0.0, 0.0])

    def test_period_deviation(self):
        t_ref = T_REF * np.arange(5)
        rises = np.array([0, 20e-9, 30e-9, 60e-9])
        df = np.array([0.0, 0.01, 0.0, 0.0])
        got = measure.period_deviation(rises, t_ref, df)
        np.testing.assert_allclose(got, [0.0, -0.01 * 5e-9, -0.01 * 20e-9], atol=1e-18)
        with self.assertRaises(MeasureError):
            measure.period_deviation(np.array([0, 200e-9]), t_ref, df)


if __name__ == "__main__":
    unittest.main()
