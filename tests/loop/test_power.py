"""Locked windows at N = 16 whose switching activity gives the logic's power."""
import math

import cocotb
import numpy as np

from harness import ADAPTIVE, FALLBACK, cold_start, fit_from_env, progress, report, wait_lock

N = 16
LOCK_LIMIT = 4e-6
SETTLE = 2e-6                  # after the lock flag, before the window
WINDOW_CYCLES = 200            # 5 us at 40 MHz
LOCK_TOLERANCE = 0.0025


async def locked_window(dut, name, mode):
    """Lock at N = 16, settle, then dump WINDOW_CYCLES cycles, every one of them locked."""
    fit = fit_from_env()
    progress(f"{name}: lock at N = {N}, settle {SETTLE * 1e6:g} us, then {WINDOW_CYCLES} cycles dumped")
    loop = await cold_start(dut, fit, N, mode=mode)
    await wait_lock(loop, LOCK_LIMIT)
    t_lock = loop.now() - loop.t_release
    await loop.cycles(int(math.ceil(SETTLE / loop.t_ref)))

    # Open the dump on the falling edge that ends the settling, and close on another
    start = len(loop.records["t"])
    t_start = loop.now()
    if hasattr(dut, "dump"):
        dut.dump.value = 1
    await loop.cycles(WINDOW_CYCLES)
    t_stop = loop.now()

    # Check the window
    _, f = loop.frequency()
    error = float(np.mean(f[start - 1:]) / (N * fit["ref_hz"]) - 1)
    lock = np.array(loop.records["lock"][start:])
    lol = np.array(loop.records["lol"][start:])
    quad_en = np.array(loop.records["quad_en"][start:])
    bands = len(set(loop.records["band"][start:]))
    report(name, lock_us=t_lock * 1e6, window_start_us=(t_start - loop.t_release) * 1e6,
           window_us=(t_stop - t_start) * 1e6, window_cycles=WINDOW_CYCLES, error_pct=100 * error,
           unlocked_cycles=int(np.count_nonzero(lock == 0)), lol_cycles=int(np.count_nonzero(lol)),
           held_cycles=int(np.count_nonzero(quad_en == 0)), bands=bands)
    assert np.all(lock == 1) and not lol.any(), f"{name}: lock lost in the window"
    assert np.all(quad_en == 1), f"{name}: outputs held in the window"
    assert abs(error) <= LOCK_TOLERANCE, f"{name}: {100 * error:.3f} % off N over the window"


@cocotb.test()
async def activity_adaptive(dut):
    await locked_window(dut, "activity_adaptive", ADAPTIVE)


@cocotb.test()
async def activity_fallback(dut):
    await locked_window(dut, "activity_fallback", FALLBACK)
