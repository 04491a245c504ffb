"""The model rows: the logic around the model at the corner of TROUGHTRACK_FIT."""
import copy
import math

import cocotb
import numpy as np

from harness import (ADAPTIVE, FALLBACK, GUARD, TARGET, Loop, cold_start, fit_from_env,
                     n_to_word, progress, report, wait_lock)
from model import dco, measure
from model.fit import check

N = 16
LOCK_LIMIT = 4e-6


def cycles(loop, seconds):
    return int(math.ceil(seconds / loop.t_ref))


@cocotb.test()
async def row_lock_time(dut):
    """Adaptive, N = 16, from reset release: within 0.25 % and locked, held to the end."""
    fit = fit_from_env()
    progress("row_lock_time: adaptive at N = 16 from reset release, 24 us")
    loop = await cold_start(dut, fit, N)
    await loop.cycles(cycles(loop, 24e-6))
    t_end, f = loop.frequency()
    total, t_freq, t_flag = measure.lock_time(t_end, f, N * fit["ref_hz"],
                                              loop.records["lock"][1:], loop.t_release)
    report("row_lock_time", lock_time_us=total * 1e6, frequency_in_us=t_freq * 1e6,
           flag_us=t_flag * 1e6)


async def bandwidth_row(dut, name, mode, steps, length, wait):
    fit = fit_from_env()
    progress(f"{name}: {steps} TARGET steps of 1/64, {length} cycles each")
    loop = await cold_start(dut, fit, N, mode=mode)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, wait))
    marks = []
    for k in range(steps):
        sign = 1 if k % 2 == 0 else -1
        loop.write(TARGET, n_to_word(N) + (1 if sign > 0 else 0))
        marks.append((len(loop.records["t"]), sign))
        await loop.cycles(length + 2)
    _, f = loop.frequency()
    h = measure.impulse_response(f, marks, fit["ref_hz"] / 64, length)
    return measure.bandwidth(h, fit["ref_hz"])


@cocotb.test()
async def row_bw_adaptive(dut):
    bw = await bandwidth_row(dut, "row_bw_adaptive", ADAPTIVE, 16, 600, 10e-6)
    report("row_bw_adaptive", bw_adaptive_khz=bw / 1e3)


@cocotb.test()
async def row_bw_fallback(dut):
    bw = await bandwidth_row(dut, "row_bw_fallback", FALLBACK, 24, 160, 2e-6)
    report("row_bw_fallback", bw_fallback_khz=bw / 1e3)


@cocotb.test()
async def row_droop_recovery(dut):
    """Fallback, gb = 15, a lasting 90 mV supply step: back within 0.5 % of N_eff."""
    fit = fit_from_env()
    guard = 15
    progress("row_droop_recovery: fallback gb = 15, 90 mV step")
    loop = await cold_start(dut, fit, N, mode=FALLBACK, guard=guard)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 4e-6))
    t_step = loop.now()
    loop.supply_step(t_step, -0.09)
    await loop.cycles(cycles(loop, 20e-6))
    t_end, f = loop.frequency()
    word = n_to_word(N)
    target = (word - (word * guard + 64) // 128) / 64 * fit["ref_hz"]
    dip = 100 * (f[t_end > t_step].min() / target - 1)
    recovery = measure.recovery_time(t_end, f, target, t_step, 0.005)
    report("row_droop_recovery", droop_recovery_us=recovery * 1e6, guard=guard, dip_pct=dip)


async def overshoot_row(dut, mode, guard):
    """1 us and 10 us droops of 90 mV, each after the loop has settled: highest
    one-cycle frequency over N_target once each ends."""
    fit = fit_from_env()
    name = "adaptive" if mode == ADAPTIVE else f"fallback_gb{guard}"
    progress(f"row_release_overshoot_{name}: 90 mV droops of 1 us and 10 us")
    loop = await cold_start(dut, fit, N, mode=mode, guard=guard)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 4e-6))
    figures = {}
    for length in (1e-6, 10e-6):
        t_start = loop.now()
        loop.supply_step(t_start, -0.09, t_start + length)
        await loop.cycles(cycles(loop, length + 20e-6))
        t_end, f = loop.frequency()
        window = t_end > t_start + length
        figures[f"release_overshoot_pct_{length * 1e6:g}us"] = measure.overshoot_pct(
            t_end[window], f[window], N * fit["ref_hz"], t_start + length)
    report(f"row_release_overshoot_{name}", **figures)


@cocotb.test()
async def row_release_overshoot_adaptive(dut):
    await overshoot_row(dut, ADAPTIVE, 0)


@cocotb.test()
async def row_release_overshoot_fallback_gb3(dut):
    await overshoot_row(dut, FALLBACK, 3)


@cocotb.test()
async def row_release_overshoot_fallback_gb7(dut):
    await overshoot_row(dut, FALLBACK, 7)


@cocotb.test()
async def row_release_overshoot_fallback_gb15(dut):
    await overshoot_row(dut, FALLBACK, 15)


def on_carry(fit, f_hz):
    """The fit shifted in frequency so that f_hz falls at fine 511.5 of its band."""
    band, _ = dco.code_for(fit, f_hz)
    offset = f_hz - 0.5 * (dco.frequency(fit, band, 511) + dco.frequency(fit, band, 512))
    shifted = copy.deepcopy(fit)
    shifted["f_fine0_hz"] = [f + offset for f in fit["f_fine0_hz"]]
    shifted["f_fine1023_hz"] = [f + offset for f in fit["f_fine1023_hz"]]
    shifted["made_by"] = fit["made_by"] + f"; shifted {offset / 1e6:+.3f} MHz to put 640 MHz on the carry"
    return check(shifted)


async def jitter_run(dut, fit, record=20e-6):
    """Adaptive lock at N = 16, 10 us in the slow gear, then record: (loop, I rises, first cycle)."""
    loop = await cold_start(dut, fit, N, seed=11)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 10e-6))
    start = len(loop.records["t"])
    await loop.cycles(cycles(loop, record))
    rises = np.array(loop.quad.i_rises)
    t = loop.records["t"]
    return loop, rises[(rises > t[start + 2]) & (rises < t[-1])], start


def jitter_parts(loop, rises, start):
    """Period jitter of the I output and its parts, in s.

    The DCO's random and carry shifts are summed over each output period as the
    model placed them. The code's share is split into Kp * e, with e the TDC
    error decoded from the words, and the rest (delta-sigma dither and the
    integrator's wander), each turned into output-period change.
    """
    fit = loop.fit
    t_ref = np.array(loop.records["t"][start:])
    fine = np.array(loop.records["fine"][start:], dtype=float)
    e = 8 * N - loop.dphi()[start - 1:]
    kp, kp_code, rest_code = measure.code_parts(fine, e, 2)
    lsb = dco.fine_worths(fit, loop.records["band"][-1])[0]
    f0 = N * fit["ref_hz"]
    return dict(
        total=measure.period_rms(rises),
        random=float(np.std(measure.shifts_per_period(rises, loop.dco.random_shifts))),
        carry=float(np.std(measure.shifts_per_period(rises, loop.dco.carry_shifts))),
        tdc_kp=float(np.std(measure.period_deviation(rises, t_ref[2:], kp_code[:-1] * lsb / f0))),
        dither=float(np.std(measure.period_deviation(rises, t_ref[2:], rest_code[:-1] * lsb / f0))),
        kp=kp, crossings=loop.dco.carries)


@cocotb.test()
async def row_period_jitter(dut):
    """Output period jitter at 160 MHz in adaptive mode, with its parts."""
    fit = fit_from_env()
    if "jitter" not in fit:
        progress("row_period_jitter: no jitter in this fit, not run")
        return
    progress("row_period_jitter: at the fit, then with 640 MHz moved onto the major carry")
    parts = jitter_parts(*await jitter_run(dut, fit))
    worst = jitter_parts(*await jitter_run(dut, on_carry(fit, N * fit["ref_hz"])))

    divider = fit["jitter"]["divider_rms_ps"] * 1e-12
    report("row_period_jitter",
           period_jitter_ps=1e12 * math.hypot(parts["total"], divider),
           period_jitter_model_ps=1e12 * parts["total"],
           period_jitter_random_estimate_ps=1e12 * parts["random"],
           period_jitter_dither_ps=1e12 * parts["dither"],
           period_jitter_tdc_kp_ps=1e12 * parts["tdc_kp"],
           period_jitter_carry_ps=1e12 * parts["carry"],
           period_jitter_divider_ps=1e12 * divider,
           code_lsb_per_eighth=parts["kp"], carry_crossings=parts["crossings"],
           period_jitter_on_carry_ps=1e12 * math.hypot(worst["total"], divider),
           period_jitter_carry_on_carry_ps=1e12 * worst["carry"],
           carry_crossings_on_carry=worst["crossings"])
