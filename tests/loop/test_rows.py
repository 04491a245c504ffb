"""The model rows: the logic around the model at the corner of TROUGHTRACK_FIT."""
import copy
import math

import cocotb
import numpy as np

from harness import (ADAPTIVE, CTRL, FALLBACK, GAIN_FAST, GUARD, MANUAL, MANUAL_CODE, TARGET,
                     Loop, bandwidth, cold_start, fit_from_env, n_to_word, progress, report,
                     wait_lock)
from model import dco, measure
from model.fit import check

N = 16
LOCK_LIMIT = 4e-6
MANUAL_CYCLES = 16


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


async def locked_loop(dut, name, mode, text):
    fit = fit_from_env()
    progress(f"{name}: {text}")
    loop = await cold_start(dut, fit, N, mode=mode)
    await wait_lock(loop, LOCK_LIMIT)
    await loop.cycles(cycles(loop, 10e-6 if mode == ADAPTIVE else 2e-6))
    return loop


@cocotb.test()
async def row_bw_adaptive(dut):
    """Steps of one LSB of N in the DCO's frequency: the logic slews TARGET steps in the
    1 MHz gear, so a TARGET step never reaches the adaptive gear."""
    loop = await locked_loop(dut, "row_bw_adaptive", ADAPTIVE, "16 DCO steps of 1/64 of N, 600 cycles each")
    bw = await bandwidth(loop, N, 16, 600, "dco")
    report("row_bw_adaptive", bw_adaptive_khz=bw / 1e3)


@cocotb.test()
async def row_bw_fallback(dut):
    """TARGET steps of 4 LSBs of N (0.4 %). A step of one LSB moves the phase by one
    TDC step in 8 cycles, so the 1 MHz gear answers it in single quantised jumps
    and reads 1.5 to 1.7 times its linear bandwidth; that figure is kept for review."""
    loop = await locked_loop(dut, "row_bw_fallback", FALLBACK, "48 TARGET steps of 4/64 and 24 of 1/64 of N")
    bw = await bandwidth(loop, N, 48, 160, "target", lsbs=4)
    bw_one = await bandwidth(loop, N, 24, 160, "target", lsbs=1)
    report("row_bw_fallback", bw_fallback_khz=bw / 1e3, bw_fallback_one_lsb_khz=bw_one / 1e3)


@cocotb.test()
async def row_bw_manual_exit(dut):
    """Manual at the 640 MHz code, then fallback with gb = 0: leaving manual mode
    calibrates the gain around that code and skips the search, and the loop locks
    in the 1 MHz gear. Its bandwidth is read from TARGET steps of 4 LSBs of N, as
    row_bw_fallback reads it.

    The DCO runs at the manual code from the start, so a fit of that band alone
    serves. The logic's reset code is not modelled, which the case never sees:
    the calibration sums start over ten cycles after the manual code is in the
    register, and nothing before them is kept.
    """
    fit = fit_from_env()
    band, fine = dco.code_for(fit, N * fit["ref_hz"])
    progress(f"row_bw_manual_exit: manual at band {band} fine {fine}, then fallback gb = 0, "
             "48 TARGET steps of 4/64 of N")
    loop = Loop(dut, fit, watch_status=True, start_code=(band, fine))
    await loop.start(mode=MANUAL)
    loop.write(MANUAL_CODE, band << 10 | fine)
    loop.write(TARGET, n_to_word(N))
    loop.write(GUARD, 0)
    await loop.cycles(MANUAL_CYCLES)
    switch = len(loop.records["t"])
    loop.write(CTRL, FALLBACK)
    await wait_lock(loop, LOCK_LIMIT)
    held = int(np.count_nonzero(np.array(loop.records["quad_en"][switch:]) == 0))

    # Read Ki 2 us on: the serial math finishes the mode write's part before the new span's,
    # so the calibrated Ki can come into use after the lock
    await loop.cycles(cycles(loop, 2e-6))
    word = await loop.read(GAIN_FAST)
    cal_fail = int(loop.status_bit("cal_fail")[-1])
    locked, carries = len(loop.records["t"]), loop.dco.carries
    lock_band, lock_fine = loop.records["band"][-1], int(np.median(loop.records["fine"][-16:]))
    bw = await bandwidth(loop, N, 48, 160, "target", lsbs=4)
    fines = np.array(loop.records["fine"][locked:])
    report("row_bw_manual_exit", bw_khz=bw / 1e3, gain_word=word, ki_mantissa=word & 0xF,
           ki_shift=(word >> 4) & 0x7, cal_fail=cal_fail, held_cycles=held,
           manual_band=band, manual_fine=fine, lock_band=lock_band, lock_fine=lock_fine,
           lock_gain_khz=dco.fine_gain(fit, lock_band, lock_fine) / 1e3,
           step_fine_low=int(fines.min()), step_fine_high=int(fines.max()),
           bands=len(set(loop.records["band"][switch:])), carry_crossings=loop.dco.carries - carries)


@cocotb.test()
async def row_droop_recovery(dut):
    """Fallback, gb = 15, a lasting 90 mV supply step: back within 0.5 % of N_eff.

    Where the step makes the logic search again, the outputs stop, so the
    recovery counts until they run again if that is later.
    """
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
    after = t_end > t_step
    held = after & (np.array(loop.records["quad_en"][:-1]) == 0)
    dco_recovery = measure.recovery_time(t_end, f, target, t_step, 0.005)
    outputs_back = t_end[held].max() - t_step if held.any() else 0.0
    report("row_droop_recovery", droop_recovery_us=max(dco_recovery, outputs_back) * 1e6,
           droop_dco_recovery_us=dco_recovery * 1e6, droop_guard=guard,
           droop_dip_pct=100 * (f[after].min() / target - 1),
           droop_outputs_held_us=np.count_nonzero(held) * loop.t_ref * 1e6)


async def overshoot_row(dut, mode, guard):
    """1 us and 10 us droops of 90 mV, each after the loop has settled: highest
    one-cycle frequency over N_target once each ends, in the cycles that the
    divider's outputs run (a search holds them), and in every cycle for review."""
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
        running = np.array(loop.records["quad_en"][:-1]) == 1
        window = (t_end > t_start + length) & running
        name_us = f"{length * 1e6:g}us"
        figures[f"release_overshoot_pct_{name_us}"] = measure.overshoot_pct(
            t_end[window], f[window], N * fit["ref_hz"], t_start + length) if window.any() else 0.0
        figures[f"release_overshoot_dco_pct_{name_us}"] = measure.overshoot_pct(
            t_end, f, N * fit["ref_hz"], t_start + length)
        figures[f"outputs_held_us_{name_us}"] = float(np.count_nonzero(
            ~running & (t_end > t_start))) * loop.t_ref * 1e6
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
    lsb = dco.fine_gain(fit, loop.records["band"][-1], int(np.median(fine)))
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
