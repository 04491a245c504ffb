"""Start-up sequence against a simple monotonic DCO: settle, band search, calibration,
acquisition, lock and the shift of gear; calibration that fails; the watchdog; manual
mode and the hand-over from it."""
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from harness import (ACQUIRE, CAL_HIGH, CAL_LOW, CTRL, F_REF, GAIN_FAST, GAIN_SLOW, HOLD,
                     LOCKED, MANUAL, MANUAL_STATE, SEARCH, SETTLE, TARGET, Plant, cycles,
                     mean_error, n_q, read, start, status, wait_state, write)

LOCK_EDGES = 160          # 4 us at 40 MHz, from reset release


def runs(states):
    """The sequence of states, each run of equal states taken once."""
    out = []
    for s in states:
        if not out or out[-1] != s:
            out.append(s)
    return out


def ki_value(field):
    return (field & 15) * 2 ** ((field >> 4) & 7) / 32


async def cold_start(dut, n, plant=None):
    """Reset, write TARGET while settling, and check the start-up rules up to 20 us."""
    plant = await start(dut, plant or Plant(dut))
    await write(dut, TARGET, n_q(n))
    await wait_state(dut, LOCKED, 400)
    locked_at = plant.edges
    lock_time = locked_at - plant.release_edge
    target = n * F_REF
    seen = runs(plant.states)
    dut._log.info("N = %s: lock flag %d edges after release, states %s, code %s", n, lock_time,
                  seen, plant.codes[-1])
    assert seen[:7] == [SETTLE, HOLD, SEARCH, CAL_LOW, CAL_HIGH, ACQUIRE, LOCKED], seen
    assert lock_time <= LOCK_EDGES, lock_time

    # True error over the two windows that made the lock, and outputs held until then
    err = mean_error(plant, target, locked_at - 32, locked_at)
    assert abs(err) <= 0.0025, err
    assert not any(plant.quad_en[:locked_at - 1]), "quad_en rose before lock"
    st = await status(dut)
    assert (st["retries"], st["cal_fail"], st["gain_valid"], st["quad_en"]) == (0, 0, 1, 1), st

    # Held for 20 us more with no lock or loss toggle, in the adaptive gear
    flags = []
    for _ in range(800):
        await RisingEdge(dut.ref_clk)
        flags.append((int(dut.lock.value), int(dut.lol.value)))
    assert set(flags) == {(1, 0)}, set(flags)
    assert int(dut.u_sequencer.slow_gear_q.value) == 1
    err = mean_error(plant, target, len(plant.freqs) - 256, len(plant.freqs))
    assert abs(err) <= 0.0005, err
    return plant, lock_time


@cocotb.test()
async def cold_start_n8(dut):
    """N = 8.0 (320 MHz): lock within 4 us, held, error within 0.25 %."""
    await cold_start(dut, 8.0)


@cocotb.test()
async def cold_start_n8_plus(dut):
    """N = 8.015625, one TARGET step above the bottom."""
    await cold_start(dut, 8.015625)


@cocotb.test()
async def cold_start_n12_5(dut):
    """N = 12.5 (500 MHz)."""
    await cold_start(dut, 12.5)


@cocotb.test()
async def cold_start_n16(dut):
    """N = 16.0 (640 MHz), the reset target."""
    await cold_start(dut, 16.0)


@cocotb.test()
async def band_search(dut):
    """The search probes the bands of a binary search at the middle fine code and keeps
    the highest band that runs at or below 8 N eighths there: for this DCO at N = 12.5
    that is band 4 (482 MHz; band 5 runs 507 MHz)."""
    plant = Plant(dut, f0=290e6)
    await start(dut, plant)
    await write(dut, TARGET, n_q(12.5))
    await wait_state(dut, CAL_LOW, 200)
    probes = runs([c for c, s in zip(plant.codes, plant.states[:len(plant.codes)]) if s == SEARCH])
    expect, band = [], 0
    for bit in (16, 8, 4, 2, 1):
        trial = band | bit
        expect.append((trial, 512))
        if plant.frequency(trial, 512) <= 12.5 * F_REF:
            band = trial
    assert band == 4
    assert [p for p in probes if p[1] == 512][-5:] == expect, (probes, expect)
    assert int(dut.u_sequencer.band_q.value) == 4


async def calibrate(dut, scale):
    """Lock at N = 16 with a DCO whose fine step is `scale` times nominal; returns Ki."""
    plant = Plant(dut, lsb_hz=0.18e6 * scale)
    await start(dut, plant)
    await wait_state(dut, LOCKED, 400)
    assert plant.edges - plant.release_edge <= LOCK_EDGES
    st = await status(dut)
    assert (st["cal_fail"], st["gain_valid"]) == (0, 1), st
    return ki_value(await read(dut, GAIN_FAST) & 0x7F), ki_value(await read(dut, GAIN_SLOW) & 0x7F)


@cocotb.test()
async def calibration_low_gain(dut):
    """A DCO at 0.63 of the nominal gain gets Ki 1/0.63 of nominal, within 12 %."""
    fast, slow = await calibrate(dut, 0.63)
    assert abs(fast / (3.0 / 0.63) - 1) < 0.12, fast
    assert abs(slow / (0.40625 / 0.63) - 1) < 0.12, slow


@cocotb.test()
async def calibration_high_gain(dut):
    """A DCO at 1.37 of the nominal gain gets Ki 1/1.37 of nominal, within 12 %."""
    fast, slow = await calibrate(dut, 1.37)
    assert abs(fast / (3.0 / 1.37) - 1) < 0.12, fast
    assert abs(slow / (0.40625 / 1.37) - 1) < 0.12, slow


@cocotb.test()
async def calibration_fails_dead_fine_code(dut):
    """A fine code that moves nothing: calibration runs twice, flags cal_fail, keeps the
    nominal Ki and goes on to acquire with the outputs held. No window can lock a DCO
    2 % off, so the watchdog re-runs search and calibration, up to 15 retries, and
    then waits in acquisition; quad_en never rises."""
    plant = Plant(dut, f0=652.8e6 - 10 * 25e6, lsb_hz=0.0)
    await start(dut, plant)
    await wait_state(dut, ACQUIRE, 300)
    seen = runs(plant.states)
    assert seen[2:7] == [SEARCH, CAL_LOW, CAL_HIGH, CAL_LOW, CAL_HIGH], seen
    st = await status(dut)
    assert (st["cal_fail"], st["gain_valid"], st["quad_en"]) == (1, 0, 0), st
    assert await read(dut, GAIN_FAST) == 0x003C and await read(dut, GAIN_SLOW) == 0x000D
    for _ in range(16):
        await cycles(dut, 250)
    st = await status(dut)
    assert (st["retries"], st["state"], st["lock"]) == (15, ACQUIRE, 0), st
    assert not any(plant.quad_en)
    assert runs(plant.states).count(SEARCH) == 16


@cocotb.test()
async def calibration_fails_low_gain(dut):
    """A DCO at 0.4 of the nominal gain is outside 0.5 to 2: calibration fails twice and
    keeps the nominal Ki, yet the loop still locks on its windows, and only then do the
    outputs run."""
    plant = Plant(dut, lsb_hz=0.18e6 * 0.4)
    await start(dut, plant)
    await wait_state(dut, LOCKED, 600)
    st = await status(dut)
    assert (st["cal_fail"], st["gain_valid"], st["retries"]) == (1, 0, 0), st
    assert await read(dut, GAIN_FAST) == 0x003C
    locked_at = plant.states.index(LOCKED)
    assert not any(plant.quad_en[:locked_at])
    assert abs(mean_error(plant, 16 * F_REF, locked_at - 32, locked_at)) <= 0.0025


@cocotb.test()
async def watchdog_after_lock(dut):
    """Locked at N = 16, the supply rises (+100 MHz): the fine code runs into the lower
    end zone and after 16 cycles there the watchdog holds the outputs, re-runs search
    and calibration and locks again; quad_en is low from before the first probe until
    the new lock, and retries counts 1."""
    plant = Plant(dut)
    await start(dut, plant)
    await wait_state(dut, LOCKED, 400)
    await cycles(dut, 40)
    first = plant.edges
    plant.offset_hz = 100e6
    await wait_state(dut, HOLD, 400)
    await wait_state(dut, LOCKED, 400)
    await cycles(dut, 3)
    # Entries k of states and quad_en are seen just after an edge; the code the DCO
    # runs after that edge is codes[k + 1]
    hold_at = plant.states.index(HOLD, first)
    relock_at = plant.states.index(LOCKED, hold_at)
    probe_at = plant.states.index(SEARCH, hold_at)
    zone = [k for k in range(first, hold_at) if plant.codes[k][1] < 64]
    assert len(zone) >= 16, zone
    assert plant.quad_en[hold_at - 1] == 1 and plant.quad_en[relock_at] == 1
    assert not any(plant.quad_en[hold_at:relock_at])
    assert probe_at > hold_at and plant.codes[probe_at + 1] == (16, 512), plant.codes[probe_at - 1:probe_at + 2]
    assert plant.codes[hold_at + 1] == plant.codes[hold_at]
    st = await status(dut)
    assert (st["retries"], st["lock"]) == (1, 1), st
    assert abs(mean_error(plant, 16 * F_REF, len(plant.freqs) - 32, len(plant.freqs))) <= 0.0025


@cocotb.test()
async def manual_mode(dut):
    """Manual mode drives the code from MANUAL with the outputs running, at once and at
    every change; lock stays low."""
    plant = Plant(dut)
    await start(dut, plant)
    await write(dut, MANUAL, (9 << 10) | 700)
    await write(dut, CTRL, 0)
    await cycles(dut, 2)
    assert plant.running == (9, 700) and int(dut.quad_en.value) == 1
    await write(dut, MANUAL, (31 << 10) | 1023)
    await cycles(dut, 2)
    assert plant.running == (31, 1023)
    await write(dut, CTRL, 3)
    await write(dut, MANUAL, 0)
    await cycles(dut, 2)
    assert plant.running == (0, 0) and int(dut.quad_en.value) == 1 and int(dut.lock.value) == 0


@cocotb.test()
async def leave_manual_uncalibrated(dut):
    """Leaving manual mode before any calibration calibrates around the manual code with
    the outputs held, skips the search (the manual band stays), and locks; quad_en rises
    only at lock."""
    plant = Plant(dut, lsb_hz=0.18e6 * 0.63)
    await start(dut, plant)
    await write(dut, CTRL, 0)
    band = 13
    fine = round(plant.fine_for(band, 0.99 * 640e6))
    await write(dut, MANUAL, (band << 10) | fine)
    await cycles(dut, 20)
    assert plant.running == (band, fine)
    mark = plant.edges
    await write(dut, CTRL, 1)
    await wait_state(dut, LOCKED, 300)
    seen = runs(plant.states[mark:])
    assert seen[:5] == [MANUAL_STATE, HOLD, CAL_LOW, CAL_HIGH, ACQUIRE], seen
    assert SEARCH not in seen
    assert all(c[0] == band for c in plant.codes[mark:])
    locked_at = plant.states.index(LOCKED, mark)
    assert not any(plant.quad_en[mark + 2:locked_at])
    fast = ki_value(await read(dut, GAIN_FAST) & 0x7F)
    assert abs(fast / (3.0 / 0.63) - 1) < 0.12, fast


@cocotb.test()
async def leave_manual_calibrated(dut):
    """With gain_valid set by a GAIN write, leaving manual mode preloads the integrator
    with the manual code and closes the loop at once: the outputs keep running, the
    first loop code is the manual code, and the loop locks."""
    plant = Plant(dut)
    await start(dut, plant)
    await write(dut, GAIN_FAST, 0x003C)
    await write(dut, CTRL, 0)
    fine = round(plant.fine_for(12, 0.98 * 640e6))
    await write(dut, MANUAL, (12 << 10) | fine)
    await cycles(dut, 10)
    mark = plant.edges
    await write(dut, CTRL, 2)
    await wait_state(dut, LOCKED, 300)
    seen = runs(plant.states[mark:])
    assert seen[:3] == [MANUAL_STATE, ACQUIRE, LOCKED], seen
    assert all(plant.quad_en[mark:])
    first_loop = plant.states.index(ACQUIRE, mark)
    assert plant.codes[first_loop + 1] == (12, fine), plant.codes[first_loop - 2:first_loop + 4]
