"""Register block on the synchronous port: reset values, every field read back,
TARGET's clamp and flag, GAIN writes and gain_valid, read-only STATUS and CODE,
and the threshold trims of CTRL."""
import cocotb
from cocotb.triggers import RisingEdge

from harness import (CODE, CTRL, GAIN_FAST, GAIN_SLOW, GUARD, LOCKED, MANUAL, STATUS, TARGET,
                     Plant, cycles, read, start, status, wait_state, write)


@cocotb.test()
async def reset_values(dut):
    """CTRL adaptive, TARGET 16.0, GUARD 0, MANUAL band 16 fine 512, Ki 3.0 and 0.406
    with Kp 0, nothing flagged, sequencer settling, code band 16 fine 512."""
    await start(dut)
    await cycles(dut, 2)
    got = [await read(dut, a) for a in (CTRL, TARGET, GUARD, MANUAL, GAIN_FAST, GAIN_SLOW, CODE)]
    assert got == [0x0001, 1024, 0, (16 << 10) | 512, 0x003C, 0x000D, (16 << 10) | 512], [hex(x) for x in got]
    st = await status(dut)
    assert st == {"lock": 0, "lol": 0, "sat": 0, "clamp": 0, "cal_fail": 0, "gain_valid": 0,
                  "target_clamped": 0, "quad_en": 0, "retries": 0, "state": 0}, st


@cocotb.test()
async def fields_read_back(dut):
    """Every writable field reads back as written; bits that hold nothing read 0."""
    await start(dut)
    await write(dut, CTRL, 0xFFFE)
    assert await read(dut, CTRL) == 0x3FFE
    await write(dut, CTRL, 0x0001)
    await write(dut, GUARD, 0xFFFF)
    assert await read(dut, GUARD) == 0x000F
    await write(dut, GUARD, 0)
    await write(dut, MANUAL, 0xFFFF)
    assert await read(dut, MANUAL) == 0x7FFF
    await write(dut, MANUAL, (3 << 10) | 0x155)
    assert await read(dut, MANUAL) == (3 << 10) | 0x155
    await write(dut, GAIN_FAST, 0xFFFF)
    assert await read(dut, GAIN_FAST) == 0x7F7F
    await write(dut, GAIN_SLOW, 0x2A15)
    assert await read(dut, GAIN_SLOW) == 0x2A15


@cocotb.test()
async def target_clamp(dut):
    """TARGET in 5.6, clamped to 8.0 to 16.0 on the whole written word and flagged:
    7.984375, 8.0, 12.5, 15.984375, 16.0, 16.015625 and all ones."""
    await start(dut)
    cases = [(7.984375, 8.0, 1), (8.0, 8.0, 0), (12.5, 12.5, 0), (15.984375, 15.984375, 0),
             (16.0, 16.0, 0), (16.015625, 16.0, 1), (0xFFFF / 64, 16.0, 1), (32.0, 16.0, 1),
             (0.0, 8.0, 1), (12.5, 12.5, 0)]
    for written, held, flagged in cases:
        await write(dut, TARGET, round(written * 64))
        assert await read(dut, TARGET) == round(held * 64), written
        assert (await status(dut))["target_clamped"] == flagged, written


@cocotb.test()
async def read_only(dut):
    """Writes to STATUS and CODE change nothing."""
    await start(dut)
    await cycles(dut, 2)
    before = (await read(dut, STATUS), await read(dut, CODE))
    await write(dut, STATUS, 0xFFFF)
    await write(dut, CODE, 0x1234)
    assert (await read(dut, STATUS) & 0xF0FF, await read(dut, CODE)) == (before[0] & 0xF0FF, before[1])


@cocotb.test()
async def gain_write_sets_valid(dut):
    """A GAIN write sets gain_valid, which stays until reset."""
    await start(dut)
    assert (await status(dut))["gain_valid"] == 0
    await write(dut, GAIN_SLOW, 0x000D)
    assert (await status(dut))["gain_valid"] == 1
    await cycles(dut, 20)
    assert (await status(dut))["gain_valid"] == 1
    dut.rst_n.value = 0
    await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    assert (await status(dut))["gain_valid"] == 0


async def math_idle(dut, limit=400):
    """Wait until the serial arithmetic has finished its pass."""
    for _ in range(limit):
        await RisingEdge(dut.ref_clk)
        if int(dut.u_math.op_q.value) == 8 and int(dut.u_math.pending_q.value) == 0:
            return
    raise AssertionError("serial arithmetic never idle")


@cocotb.test()
async def threshold_trims(dut):
    """CTRL[7:2] and [13:8] trim the lock and loss fractions from 41: +10 and -10 give
    6 and 15 eighths at N = 16, and a plain mode write restores 5 and 20. A locked DCO
    keeps the sequencer from recalibrating meanwhile."""
    await start(dut, Plant(dut))
    await wait_state(dut, LOCKED, 400)
    await write(dut, CTRL, 0x0001 | (10 << 2) | (0x36 << 8))
    await math_idle(dut)
    assert (int(dut.u_math.lock_threshold_o.value), int(dut.u_math.lol_threshold_o.value)) == (6, 15)
    await write(dut, CTRL, 0x0001)
    await math_idle(dut)
    assert (int(dut.u_math.lock_threshold_o.value), int(dut.u_math.lol_threshold_o.value)) == (5, 20)
