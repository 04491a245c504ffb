"""The closed loop around a simple DCO: latency, target changes slewed or searched,
gears, the guardband, and the upward clamp through a droop."""
import cocotb
from cocotb.triggers import RisingEdge

from harness import (ACQUIRE, CTRL, F_REF, GAIN_FAST, GUARD, HOLD, LOCKED, MANUAL, SEARCH,
                     TARGET, Plant, cycles, mean_error, n_q, read, start, status, wait_state,
                     write)


async def locked(dut, plant, mode=1, guard=0, target=16.0):
    """Start, set the mode and target, and wait for lock and 64 cycles more."""
    await start(dut, plant)
    if guard:
        await write(dut, GUARD, guard)
    if target != 16.0:
        await write(dut, TARGET, n_q(target))
    if mode != 1:
        await write(dut, CTRL, mode)
    await wait_state(dut, LOCKED, 500)
    await cycles(dut, 64)


@cocotb.test()
async def latency_d3(dut):
    """The loop runs at exactly 16 DCO cycles a reference cycle, so e = 0 and the code
    stands still. A phase step of one eighth in the TDC word sampled at edge n is first
    seen in the code that runs after edge n + 2, so in dPhi[n + 3]: D = 3."""
    band, fine = 12, 300
    plant = Plant(dut)
    plant.f0 = 640e6 - band * plant.band_hz - fine * plant.lsb_hz
    await start(dut, plant)
    await write(dut, GAIN_FAST, 0x003C)
    await write(dut, CTRL, 0)
    await write(dut, MANUAL, (band << 10) | fine)
    await cycles(dut, 8)
    await write(dut, CTRL, 2)
    await cycles(dut, 20)
    assert set(plant.codes[-12:]) == {(band, fine)}, plant.codes[-12:]
    await RisingEdge(dut.ref_clk)
    n = plant.edges + 1                  # the next edge samples the step
    plant.tdc_offset = 1 / 8
    await cycles(dut, 8)
    # codes[k] ran over the cycle that ends at edge k + 1
    changed = next(k + 1 for k in range(n - 1, len(plant.codes)) if plant.codes[k] != (band, fine))
    assert changed - n == 3, (n, changed, plant.codes[n - 2:n + 6])
    assert plant.codes[changed - 1] == (band, fine - 3), plant.codes[changed - 1]


@cocotb.test()
async def small_target_change_slews(dut):
    """Locked at 16.0, TARGET 15.75 (a change below 1/2) is slewed in the 1 MHz gear:
    no search, the outputs keep running, lock drops and returns at the new target."""
    plant = Plant(dut)
    await locked(dut, plant)
    mark = plant.edges
    await write(dut, TARGET, n_q(15.75))
    await wait_state(dut, ACQUIRE, 60)
    assert int(dut.u_sequencer.slow_gear_q.value) == 0
    await wait_state(dut, LOCKED, 300)
    await cycles(dut, 64)
    states = plant.states[mark:]
    assert SEARCH not in states and HOLD not in states
    assert all(plant.quad_en[mark:])
    assert abs(mean_error(plant, 15.75 * F_REF, len(plant.freqs) - 32, len(plant.freqs))) <= 0.0025


@cocotb.test()
async def large_target_change_searches(dut):
    """Locked at 16.0, TARGET 12.0 is beyond the slew: the outputs stop, the search and
    calibration run again, and the loop locks at 12.0 before the outputs restart."""
    plant = Plant(dut)
    await locked(dut, plant)
    mark = plant.edges
    await write(dut, TARGET, n_q(12.0))
    await wait_state(dut, HOLD, 40)
    await wait_state(dut, LOCKED, 400)
    await cycles(dut, 32)
    hold_at = plant.states.index(HOLD, mark)
    relock_at = plant.states.index(LOCKED, hold_at)
    assert SEARCH in plant.states[hold_at:relock_at]
    assert not any(plant.quad_en[hold_at:relock_at]) and plant.quad_en[relock_at] == 1
    assert abs(mean_error(plant, 12.0 * F_REF, len(plant.freqs) - 32, len(plant.freqs))) <= 0.0025
    assert (await status(dut))["retries"] == 0


@cocotb.test()
async def gear_change_is_bumpless(dut):
    """Locked in adaptive (100 kHz gear), a switch to fallback with gb = 0 keeps N_eff:
    the gear changes, the integrator and code stay, lock holds."""
    plant = Plant(dut)
    await locked(dut, plant)
    assert int(dut.u_sequencer.slow_gear_q.value) == 1
    before = int(dut.u_filter.integ_q.value)
    await write(dut, CTRL, 2)
    await cycles(dut, 3)
    assert int(dut.u_sequencer.slow_gear_q.value) == 0
    assert abs(int(dut.u_filter.integ_q.value) - before) <= 3 * 32
    for _ in range(64):
        await RisingEdge(dut.ref_clk)
        assert int(dut.lock.value) == 1


@cocotb.test()
async def fallback_guardband(dut):
    """Fallback, gb = 8/128 at N = 16: the loop settles at N_eff = 15.0 (600 MHz)."""
    plant = Plant(dut)
    await locked(dut, plant, mode=2, guard=8)
    assert abs(mean_error(plant, 15.0 * F_REF, len(plant.freqs) - 32, len(plant.freqs))) <= 0.0025


@cocotb.test()
async def fallback_n8_largest_guard(dut):
    """Fallback at N = 8 with gb = 15/128: locks at N_eff = 7.0625 (282.5 MHz)."""
    plant = Plant(dut, f0=200e6)
    await locked(dut, plant, mode=2, guard=15, target=8.0)
    assert abs(mean_error(plant, 452 / 64 * F_REF, len(plant.freqs) - 32, len(plant.freqs))) <= 0.0025


async def droop(dut, plant, depth_hz, cycles_long):
    """Lower the DCO by depth_hz for a number of cycles; returns the frequencies after."""
    plant.offset_hz = -depth_hz
    await cycles(dut, cycles_long)
    release = len(plant.freqs)
    plant.offset_hz = 0.0
    await cycles(dut, 400)
    return plant.freqs[release:]


@cocotb.test()
async def clamp_fallback_droop(dut):
    """Fallback, gb = 8, locked at 600 MHz. A 10 % droop for 10 us: the integrator stops
    at I_ref + H, the clamp shows, lock is lost and the clamp stays on; I_ref does not
    move; when the droop ends the clock never runs above N_target (640 MHz)."""
    plant = Plant(dut)
    await locked(dut, plant, mode=2, guard=8)
    ref_before = int(dut.u_clamp.ref_q.value)
    plant.offset_hz = -64e6
    await cycles(dut, 200)
    st = await status(dut)
    assert (st["clamp"], st["lol"], st["lock"], st["state"]) == (1, 1, 0, LOCKED), st
    assert int(dut.u_filter.integ_o.value) == int(dut.u_clamp.upper_o.value)
    await cycles(dut, 200)
    assert int(dut.u_clamp.ref_q.value) == ref_before
    after = await droop(dut, plant, 64e6, 0)
    assert max(after) <= 640e6 * 1.0025, max(after) / 640e6 - 1
    await wait_state(dut, LOCKED, 10)
    assert (await status(dut))["lock"] == 1


@cocotb.test()
async def clamp_adaptive_droop(dut):
    """Adaptive at N = 16: a 5 % droop for 1 us. The integrator may rise 0.49 % above
    I_ref; after the droop the clock runs at most that far above 640 MHz."""
    plant = Plant(dut)
    await locked(dut, plant)
    after = await droop(dut, plant, 32e6, 40)
    over = max(after) / 640e6 - 1
    dut._log.info("adaptive release overshoot %.3f %%", 100 * over)
    assert over <= 0.0055, over


@cocotb.test()
async def clamp_floor_lasting_drop(dut):
    """Fallback, gb = 0: H is the 0.1 % floor. A lasting drop of 0.83 % (15 mV) holds the
    integrator at the floor at first; once the freeze ends I_ref follows, and the
    clock returns within 0.25 % of the target."""
    plant = Plant(dut)
    await locked(dut, plant, mode=2)
    plant.offset_hz = -0.0083 * 640e6
    await cycles(dut, 100)
    assert (await status(dut))["clamp"] == 1
    for _ in range(40):
        await cycles(dut, 200)
        err = mean_error(plant, 640e6, len(plant.freqs) - 32, len(plant.freqs))
        if abs(err) <= 0.0025:
            break
    dut._log.info("lasting drop: back within 0.25 %% after %d cycles", len(plant.freqs))
    assert abs(err) <= 0.0025, err


@cocotb.test()
async def proportional_gear(dut):
    """With Kp = 1.0 written in the 1 MHz gear the loop still locks in fallback."""
    plant = Plant(dut)
    await start(dut, plant)
    await write(dut, GAIN_FAST, (0x28 << 8) | 0x3C)
    await write(dut, CTRL, 2)
    await wait_state(dut, LOCKED, 400)
    await cycles(dut, 64)
    assert abs(mean_error(plant, 640e6, len(plant.freqs) - 32, len(plant.freqs))) <= 0.0025
