"""Closed-loop cases of the logic around the model, at the corner of TROUGHTRACK_FIT."""
import math
import os

import cocotb
import numpy as np

from harness import (ADAPTIVE, CTRL, FALLBACK, GUARD, MANUAL, MANUAL_CODE, TARGET, Loop,
                     bandwidth, cold_start, fit_from_env, is_locked, n_to_word, progress,
                     report, retries, wait_lock)
from model import measure
from model.dco import code_for, fine_worths, frequency
from model.fit import check, with_gain

LOCK_LIMIT = 4e-6
HOLD = 20e-6
LOCK_TOLERANCE = 0.0025
END_ZONE = 64                  # the watchdog's 1/16 of the fine range
FINE_MAX = 1023
WINDOW = 16
K_NOMINAL = 0.036              # eighths a reference cycle for one fine LSB, the logic's nominal K

# POR release voltages on a 10 us ramp (por_ramp at each corner, README results)
POR_RELEASE_V = {"tt": 1.391, "ss_hot": 1.324, "ff_cold": 1.422}


def cycles(loop, seconds):
    return int(math.ceil(seconds / loop.t_ref))


def n_eff(n, guard):
    """N_eff = N (1 - gb/128) on the 5.6 grid, halves rounded up, as TARGET holds it."""
    word = n_to_word(n)
    return (word - (word * guard + 64) // 128) / 64


def window_error(f, f_target, end):
    """Mean frequency error of the WINDOW cycles before index end, as a fraction."""
    return float(np.mean(f[max(0, end - WINDOW):end]) / f_target - 1)


def first(condition, start=0):
    hits = np.flatnonzero(np.asarray(condition)[start:])
    return int(hits[0]) + start if hits.size else None


def quad_edges_between(loop, t_start, t_stop):
    quad = loop.quad
    times = np.concatenate([quad.i_rises, quad.i_falls, quad.q_rises, quad.q_falls])
    return int(np.count_nonzero((times > t_start) & (times <= t_stop)))


def check_held_search(loop, start, name):
    """quad_en low from the cycle before the first probe of a search until the next lock.

    A probe is the first cycle from start whose band differs from the band at
    start or whose fine code is mid-range while unlocked. Returns (probe, relock).
    """
    band = np.array(loop.records["band"])
    fine = np.array(loop.records["fine"])
    lock = np.array(loop.records["lock"])
    quad_en = np.array(loop.records["quad_en"])
    t = np.array(loop.records["t"])
    probe = first((band != band[start]) | ((fine == 512) & (lock == 0)), start)
    assert probe is not None, f"{name}: no search seen (band stayed {band[start]})"
    rises = (lock == 1) & (np.concatenate([[0], lock[:-1]]) == 0)
    relock = first(rises, probe)
    assert relock is not None, f"{name}: no lock after the search that began at cycle {probe}"
    held = quad_en[probe - 1:relock]
    assert np.all(held == 0), (f"{name}: quad_en high in {int(held.sum())} of the "
                               f"{relock - probe + 1} cycles from before the first probe to the relock")
    pulses = quad_edges_between(loop, t[probe], t[relock])
    assert pulses == 0, f"{name}: {pulses} divider edges while the DCO searched"
    return probe, relock


# Cold start (R2, F15)
async def cold_start_case(dut, n):
    fit = fit_from_env()
    name = f"cold_start_n{n:g}"
    progress(f"{name}: adaptive from reset release")
    loop = await cold_start(dut, fit, n, watch_status=True)
    await loop.cycles(cycles(loop, LOCK_LIMIT + HOLD))

    t_end, f = loop.frequency()
    lock = np.array(loop.records["lock"][1:])
    lol = np.array(loop.records["lol"][1:])
    f_target = n * fit["ref_hz"]
    first_lock = first(lock == 1)
    toggles = int(np.count_nonzero(np.diff(lock[first_lock:]))) if first_lock is not None else -1
    lol_after = int(np.count_nonzero(lol[first_lock:])) if first_lock is not None else -1
    error_at_lock = window_error(f, f_target, first_lock) if first_lock else float("nan")
    status = loop.records["status"][-1]
    figures = dict(first_lock_us=(t_end[first_lock] - loop.t_release) * 1e6 if first_lock else -1.0,
                   lock_toggles=toggles, lol_cycles=lol_after,
                   error_at_lock_pct=100 * error_at_lock, retries=retries(status),
                   final_band=loop.records["band"][-1], final_fine=loop.records["fine"][-1])
    try:
        total, t_freq, t_flag = measure.lock_time(t_end, f, f_target, lock, loop.t_release)
        figures.update(lock_time_us=total * 1e6, frequency_in_us=t_freq * 1e6, flag_us=t_flag * 1e6)
    finally:
        report(name, **figures)
    assert total <= LOCK_LIMIT, f"{name}: locked for good {total * 1e6:.2f} us after release"
    assert toggles == 0 and lol_after == 0, f"{name}: lock toggled {toggles} times, lol high {lol_after} cycles"
    assert abs(error_at_lock) <= LOCK_TOLERANCE, \
        f"{name}: true error {100 * error_at_lock:.3f} % when the lock flag rose"
    assert retries(status) == 0, f"{name}: {retries(status)} watchdog retries"


for _n in (8, 8.015625, 10, 12, 12.5, 16):
    async def _case(dut, n=_n):
        await cold_start_case(dut, n)
    _case.__name__ = _case.__qualname__ = f"cold_start_n{str(_n).replace('.', 'p')}"
    globals()[_case.__name__] = cocotb.test()(_case)


@cocotb.test()
async def target_16_ends_at_640(dut):
    """R1: N = 16.0 in TARGET ends at 640.0 MHz within 0.05 %."""
    fit = fit_from_env()
    progress("target_16_ends_at_640: adaptive at the reset TARGET")
    loop = Loop(dut, fit)
    await loop.start()
    await loop.cycles(cycles(loop, 24e-6))
    _, f = loop.frequency()
    final = float(np.mean(f[-cycles(loop, 10e-6):]))
    report("target_16_ends_at_640", final_mhz=final / 1e6)
    assert abs(final / 640e6 - 1) <= 0.0005, f"ends at {final / 1e6:.3f} MHz"


def in_band_gap(fit, f_hz):
    """The fit shifted in frequency so that f_hz lies midway between two bands' fine ranges."""
    band = max(b for b in range(31) if fit["f_fine0_hz"][b] <= f_hz)
    offset = 0.5 * (fit["f_fine1023_hz"][band] + fit["f_fine0_hz"][band + 1]) - f_hz
    shifted = dict(fit, f_fine0_hz=[f - offset for f in fit["f_fine0_hz"]],
                   f_fine1023_hz=[f - offset for f in fit["f_fine1023_hz"]],
                   made_by=fit["made_by"] + f"; shifted {-offset / 1e6:+.2f} MHz")
    return check(shifted)


async def calibration_fails_case(dut, name, fit):
    """A DCO whose fine code barely moves the count: cal_fail, no false lock,
    retries that stop at their bound, outputs held."""
    progress(f"{name}: fine worths at 0.02 of the fit, 120 us")
    loop = Loop(dut, fit, watch_status=True)
    await loop.start()
    await loop.cycles(cycles(loop, 120e-6))

    t_end, f = loop.frequency()
    lock = np.array(loop.records["lock"][1:])
    error = np.array([window_error(f, 16 * fit["ref_hz"], k + 1) for k in range(len(f))])
    false_locks = int(np.count_nonzero((lock == 1) & (np.abs(error) > LOCK_TOLERANCE)))
    worst_locked = float(np.max(np.abs(error[lock == 1]))) if np.any(lock == 1) else 0.0
    cal_fail = loop.status_bit("cal_fail")
    tries = np.array([retries(s) for s in loop.records["status"]])
    late = cycles(loop, 20e-6)
    counted = np.flatnonzero(np.diff(tries)) + 1
    figures = dict(cal_fail_cycles=int(cal_fail.sum()), false_lock_cycles=false_locks,
                   worst_locked_error_pct=100 * worst_locked, retries_final=int(tries[-1]),
                   last_retry_us=float(t_end[counted[-1] - 1] - loop.t_release) * 1e6 if counted.size else 0.0,
                   band_changes_last_20us=int(np.count_nonzero(np.diff(loop.records["band"][-late:]))),
                   quad_en_cycles=int(np.sum(loop.records["quad_en"])), divider_pulses=len(loop.quad.i_rises))
    report(name, **figures)
    assert figures["cal_fail_cycles"] > 0, "cal_fail never set"
    assert false_locks == 0, f"lock asserted in {false_locks} cycles more than 0.25 % off"
    assert figures["band_changes_last_20us"] == 0 and figures["last_retry_us"] < 100, (
        f"still searching after {figures['retries_final']} retries: the band changed "
        f"{figures['band_changes_last_20us']} times in the last 20 us, last retry counted at "
        f"{figures['last_retry_us']:.1f} us")
    assert figures["quad_en_cycles"] == 0 and figures["divider_pulses"] == 0, "outputs not held"


@cocotb.test()
async def calibration_fails(dut):
    await calibration_fails_case(dut, "calibration_fails", with_gain(fit_from_env(), 0.02))


@cocotb.test()
async def calibration_fails_out_of_reach(dut):
    """The same, with 640 MHz placed between two bands, so that no code reaches it."""
    fit = with_gain(fit_from_env(), 0.02)
    await calibration_fails_case(dut, "calibration_fails_out_of_reach", in_band_gap(fit, 16 * fit["ref_hz"]))


@cocotb.test()
async def watchdog_search_after_lock(dut):
    """A supply rise past the fine range after lock: the watchdog re-runs the search
    with quad_en low from before the first probe until the next lock."""
    fit = fit_from_env()
    progress("watchdog_search_after_lock: lock at N = 16, then +0.2 V")
    loop = await cold_start(dut, fit, 16, watch_status=True)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 4e-6))
    start = len(loop.records["t"])
    tries_before = retries(loop.records["status"][-1])
    loop.supply_step(loop.now() + 1e-9, +0.2)
    await loop.cycles(cycles(loop, 30e-6))

    figures = dict(retries_before=tries_before, retries_after=retries(loop.records["status"][-1]),
                   final_fine=loop.records["fine"][-1], final_band=loop.records["band"][-1])
    try:
        probe, relock = check_held_search(loop, start, "watchdog_search_after_lock")
        figures.update(probe_after_us=(probe - start) * loop.t_ref * 1e6,
                       held_us=(relock - probe + 1) * loop.t_ref * 1e6)
    finally:
        report("watchdog_search_after_lock", **figures)
    t_end, f = loop.frequency()
    error = window_error(f, 16 * fit["ref_hz"], len(f))
    assert is_locked(loop) and abs(error) <= LOCK_TOLERANCE, f"ends {100 * error:.3f} % off, lock {loop.records['lock'][-1]}"
    assert retries(loop.records["status"][-1]) > tries_before, "retries not counted"


@cocotb.test()
async def clamp_floor_lasting_drop(dut):
    """Fallback, gb = 0, locked, then a lasting 15 mV supply drop: back within 0.25 %.

    The upward clamp's floor lets I_ref climb at about its floor a time constant,
    so the run is long (300 us)."""
    fit = fit_from_env()
    progress("clamp_floor_lasting_drop: fallback gb = 0, 15 mV drop, 300 us")
    loop = await cold_start(dut, fit, 16, mode=FALLBACK, guard=0)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 4e-6))
    t_step = loop.now()
    loop.supply_step(t_step, -0.015)
    await loop.cycles(cycles(loop, 300e-6))
    t_end, f = loop.frequency()
    try:
        back = measure.recovery_time(t_end, f, 16 * fit["ref_hz"], t_step, LOCK_TOLERANCE)
    except measure.MeasureError as error:
        report("clamp_floor_lasting_drop", final_error_pct=100 * window_error(f, 16 * fit["ref_hz"], len(f)))
        raise AssertionError(f"not back within 0.25 % in 300 us: {error}")
    report("clamp_floor_lasting_drop", back_within_0p25_us=back * 1e6)


def gain_of_nominal(fit, gain):
    """The fit with its fine worths scaled so that K at the 640 MHz code is gain x K_NOMINAL."""
    band, _ = code_for(fit, 16 * fit["ref_hz"])
    k_fit = 8 * fine_worths(fit, band)[0] / fit["ref_hz"]
    return with_gain(fit, gain * K_NOMINAL / k_fit)


async def manual_to_adaptive_case(dut, gain):
    """Manual, then adaptive before any calibration: calibration runs first with
    the outputs held, and the adaptive bandwidth holds at this DCO gain."""
    name = f"manual_to_adaptive_gain{gain:g}".replace(".", "p")
    fit = gain_of_nominal(fit_from_env(), gain)
    band, fine = code_for(fit, 0.98 * 16 * fit["ref_hz"])
    progress(f"{name}: manual at band {band} fine {fine}, then adaptive")
    loop = Loop(dut, fit, watch_status=True)
    await loop.start(mode=MANUAL)
    loop.write(MANUAL_CODE, band << 10 | fine)
    await loop.cycles(cycles(loop, 2e-6))
    running = loop.records["quad_en"][-1]
    valid_before = int(loop.status_bit("gain_valid")[-1])
    switch = len(loop.records["t"])
    loop.write(CTRL, ADAPTIVE)
    await wait_lock(loop, 8e-6)
    quad_en = np.array(loop.records["quad_en"][switch:])
    held = int(np.count_nonzero(quad_en == 0))
    valid_after = int(loop.status_bit("gain_valid")[-1])
    await loop.cycles(cycles(loop, 10e-6))
    figures = dict(outputs_in_manual=running, gain_valid_before=valid_before,
                   gain_valid_after=valid_after, held_cycles=held)
    try:
        figures["bw_adaptive_khz"] = await bandwidth(loop, 16, 16, 600, "dco") / 1e3
    finally:
        report(name, **figures)
    assert running == 1, "outputs not running in manual mode"
    assert valid_before == 0 and valid_after == 1, "gain_valid did not go from 0 to 1"
    assert held > 0, "outputs never held after leaving manual mode"
    assert 70 <= figures["bw_adaptive_khz"] <= 130, f"bandwidth {figures['bw_adaptive_khz']:.1f} kHz"


for _gain in (0.63, 1.37):
    async def _case(dut, gain=_gain):
        await manual_to_adaptive_case(dut, gain)
    _case.__name__ = _case.__qualname__ = f"manual_to_adaptive_gain{str(_gain).replace('.', 'p')}"
    globals()[_case.__name__] = cocotb.test()(_case)


@cocotb.test()
async def target_small_change_slewed(dut):
    """TARGET 16 -> 15.9 while locked: slewed, outputs kept running, band kept."""
    fit = fit_from_env()
    progress("target_small_change_slewed: 16 -> 15.9")
    loop = await cold_start(dut, fit, 16)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 2e-6))
    start = len(loop.records["t"])
    new = n_to_word(15.9) / 64
    loop.write(TARGET, n_to_word(15.9))
    await loop.cycles(cycles(loop, 20e-6))
    t_end, f = loop.frequency()
    quad_drops = int(np.count_nonzero(np.array(loop.records["quad_en"][start:]) == 0))
    bands = set(loop.records["band"][start:])
    try:
        back = measure.recovery_time(t_end, f, new * fit["ref_hz"], t_end[start], LOCK_TOLERANCE)
    finally:
        report("target_small_change_slewed", quad_en_low_cycles=quad_drops, bands=len(bands),
               final_error_pct=100 * window_error(f, new * fit["ref_hz"], len(f)))
    progress(f"target_small_change_slewed: within 0.25 % of N = {new} after {back * 1e6:.2f} us")
    assert quad_drops == 0, f"quad_en low for {quad_drops} cycles"
    assert len(bands) == 1, f"band changed: {sorted(bands)}"
    assert is_locked(loop), "not locked at the end"


@cocotb.test()
async def target_large_change_search(dut):
    """TARGET 16 -> 12 while locked: the search runs again with the outputs held."""
    fit = fit_from_env()
    progress("target_large_change_search: 16 -> 12")
    loop = await cold_start(dut, fit, 16)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 2e-6))
    start = len(loop.records["t"])
    loop.write(TARGET, n_to_word(12))
    await loop.cycles(cycles(loop, 12e-6))
    probe, relock = check_held_search(loop, start, "target_large_change_search")
    t_end, f = loop.frequency()
    relock_us = (loop.records["t"][relock] - loop.records["t"][start]) * 1e6
    error = window_error(f, 12 * fit["ref_hz"], len(f))
    report("target_large_change_search", relock_us=relock_us,
           held_us=(relock - probe + 1) * loop.t_ref * 1e6, final_error_pct=100 * error)
    assert relock_us <= 4, f"relocked {relock_us:.2f} us after the write"
    assert abs(error) <= LOCK_TOLERANCE and is_locked(loop), f"ends {100 * error:.3f} % off"


@cocotb.test()
async def latency_d3(dut):
    """A phase step seen in dPhi[n] changes the code captured at n + 2, first seen in dPhi[n + 3].

    The step advances the DCO's phase, so the code falls: a rise would meet the
    upward clamp, which holds the code within its floor of the clamp's reference.
    """
    fit = fit_from_env()
    progress("latency_d3: a phase advance of 0.9 DCO cycle in fallback")
    loop = await cold_start(dut, fit, 16, mode=FALLBACK)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 2e-6))
    n = len(loop.records["t"])
    band, fine = loop.records["band"][-1], loop.records["fine"][-1]
    loop.dco.shift(-0.9 / frequency(fit, band, fine))
    await loop.cycles(8)

    fine_codes = np.array(loop.records["fine"], dtype=float)
    before = np.median(fine_codes[n - 16:n])
    dphi = loop.dphi()                       # dphi[i]: edge i + 1
    _, f = loop.frequency()                  # f[i]: cycle (edge i, edge i + 1]
    step_seen = int(dphi[n - 1]) - int(np.median(dphi[n - 17:n - 1]))
    code_edge = first(np.abs(fine_codes - before) > 8, n)
    f_jump = first(np.abs(f / np.median(f[n - 16:n]) - 1) > 0.002, n)
    delay = code_edge + 1 - n if code_edge is not None else -1
    report("latency_d3", dphi_step_eighths=step_seen,
           code_edge_after=code_edge - n if code_edge is not None else -1,
           first_dphi_after=f_jump + 1 - n if f_jump is not None else -1, D=delay)
    assert step_seen >= 6, f"the phase step shows {step_seen} eighths in dPhi[n]"
    assert code_edge == n + 2, f"code changed at edge n + {code_edge - n if code_edge else None}"
    assert f_jump == n + 2, "frequency change not first in the cycle that ends at n + 3"
    assert delay == 3


# Corner cases: run where the case list of model.cases names them
@cocotb.test()
async def fallback_n8_guard15(dut):
    """Fallback at N = 8, gb = 15/128 (282.5 MHz): lock, fine code out of the end zones."""
    fit = fit_from_env()
    progress("fallback_n8_guard15")
    loop = await cold_start(dut, fit, 8, mode=FALLBACK, guard=15, watch_status=True)
    await loop.cycles(cycles(loop, LOCK_LIMIT + HOLD))
    t_end, f = loop.frequency()
    lock = np.array(loop.records["lock"][1:])
    target = n_eff(8, 15) * fit["ref_hz"]
    fine = np.array(loop.records["fine"][-cycles(loop, HOLD):])
    figures = dict(final_fine_min=int(fine.min()), final_fine_max=int(fine.max()),
                   retries=retries(loop.records["status"][-1]), target_mhz=target / 1e6)
    try:
        total, _, _ = measure.lock_time(t_end, f, target, lock, loop.t_release)
        figures["lock_time_us"] = total * 1e6
    finally:
        report("fallback_n8_guard15", **figures)
    assert total <= LOCK_LIMIT, f"locked for good {total * 1e6:.2f} us after release"
    assert END_ZONE <= fine.min() and fine.max() <= FINE_MAX - END_ZONE, "fine code in an end zone"
    assert figures["retries"] == 0


async def supply_ramp_case(dut, ramp):
    """Supply ramped from 0 over ramp, reset from the POR's release: locked for good
    within 4 us of the ramp's end, fine code out of the end zones, retries short
    of the counter's limit."""
    fit = fit_from_env()
    name = f"supply_ramp_{ramp * 1e6:g}us"
    corner = os.environ.get("TROUGHTRACK_CORNER", fit["corner"])
    release = ramp * POR_RELEASE_V[corner] / fit["vdd"]
    progress(f"{name}: POR release at {release * 1e6:.2f} us")
    points = [(0.0, 0.0), (ramp, fit["vdd"])]
    loop = Loop(dut, fit, supply=points, watch_status=True)
    await loop.start(reset_cycles=max(4, int(round(release / loop.t_ref))))
    await loop.cycles(cycles(loop, ramp - release + 10e-6))
    t_end, f = loop.frequency()
    lock = np.array(loop.records["lock"][1:])
    figures = dict(retries=retries(loop.records["status"][-1]), final_fine=loop.records["fine"][-1],
                   final_band=loop.records["band"][-1])
    try:
        total, _, _ = measure.lock_time(t_end, f, 16 * fit["ref_hz"], lock, loop.t_release)
        figures["lock_time_us"] = total * 1e6
        figures["lock_after_ramp_us"] = (loop.t_release + total - loop.t_base - ramp) * 1e6
    finally:
        report(name, **figures)
    assert figures["lock_after_ramp_us"] <= LOCK_LIMIT * 1e6, "not locked within 4 us of the ramp's end"
    assert END_ZONE <= figures["final_fine"] <= FINE_MAX - END_ZONE, "final fine code in an end zone"
    assert figures["retries"] < 15, f"{figures['retries']} retries: the counter's limit"


@cocotb.test()
async def supply_ramp_10us(dut):
    await supply_ramp_case(dut, 10e-6)


@cocotb.test()
async def supply_ramp_100us(dut):
    await supply_ramp_case(dut, 100e-6)


@cocotb.test()
async def forced_saturation(dut):
    """Search on a supply held 0.35 V low, which then steps up: the fine code
    pins, the watchdog searches again, and the loop locks."""
    fit = fit_from_env()
    progress("forced_saturation: supply 0.35 V low for 2 us after release")
    loop = Loop(dut, fit, supply=[(0.0, fit["vdd"] - 0.35)], watch_status=True)
    await loop.start()
    t_step = loop.now() + 2e-6
    vdd = fit["vdd"]
    loop.set_supply([(loop.t_base, vdd - 0.35), (t_step, vdd - 0.35), (t_step + 50e-9, vdd)])
    await loop.cycles(cycles(loop, 30e-6))
    t_end, f = loop.frequency()
    saturated = int(loop.status_bit("saturation").sum())
    figures = dict(saturation_cycles=saturated, retries=retries(loop.records["status"][-1]),
                   final_fine=loop.records["fine"][-1])
    lock = np.array(loop.records["lock"][1:])
    try:
        total, _, _ = measure.lock_time(t_end, f, 16 * fit["ref_hz"], lock, loop.t_release)
        figures["lock_time_us"] = total * 1e6
    finally:
        report("forced_saturation", **figures)
    assert figures["retries"] >= 1, "no watchdog retry"
    assert END_ZONE <= figures["final_fine"] <= FINE_MAX - END_ZONE, "final fine code in an end zone"


@cocotb.test()
async def droop_then_guard_release(dut):
    """R5: fallback gb = 15 locked at N = 16, a lasting 90 mV drop, then GUARD 15 -> 0."""
    fit = fit_from_env()
    progress("droop_then_guard_release")
    loop = await cold_start(dut, fit, 16, mode=FALLBACK, guard=15, watch_status=True)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 2e-6))
    start = len(loop.records["t"])
    loop.supply_step(loop.now(), -0.09)
    await loop.cycles(cycles(loop, 10e-6))
    loop.write(GUARD, 0)
    await loop.cycles(cycles(loop, 20e-6))
    fine = np.array(loop.records["fine"][start:])
    saturated = int(loop.status_bit("saturation")[start:].sum())
    _, f = loop.frequency()
    error = window_error(f, 16 * fit["ref_hz"], len(f))
    report("droop_then_guard_release", fine_min=int(fine.min()), fine_max=int(fine.max()),
           saturation_cycles=saturated, retries=retries(loop.records["status"][-1]),
           final_error_pct=100 * error)
    assert is_locked(loop) and abs(error) <= LOCK_TOLERANCE, f"ends {100 * error:.3f} % off"
