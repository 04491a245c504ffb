"""dsm1: the mean fine code over 256 and 4096 cycles equals the code word to LSB/256."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from reference import dsm_step

T_NS = 25


async def setup(dut):
    dut.code_i.value = 512 * 256
    cocotb.start_soon(Clock(dut.clk_i, T_NS, units="ns").start())
    dut.rst_ni.value = 0
    await Timer(3 * T_NS, "ns")
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    assert int(dut.fine_o.value) == 512


async def run(dut, code, cycles, acc):
    """Hold the code word for `cycles` edges; return the fine codes and the reference's acc."""
    dut.code_i.value = code
    fines = []
    for _ in range(cycles):
        await FallingEdge(dut.clk_i)
        acc, fine = dsm_step(acc, code)
        got = int(dut.fine_o.value)
        assert got == fine, (code, got, fine)
        fines.append(got)
    return fines, acc


@cocotb.test()
async def mean_equals_code(dut):
    """Codes at the fraction's edges and random ones; each window starts where the last left
    the accumulator, so the start state is arbitrary."""
    rng = random.Random(cocotb.RANDOM_SEED)
    await setup(dut)
    acc = 0
    codes = [0, 1, 255, 256, 128, 512 * 256 + 1, 1022 * 256 + 255, 700 * 256 + 128]
    codes += [rng.randrange(1023 * 256) for _ in range(8)]
    for code in codes:
        for cycles in (256, 4096):
            fines, acc = await run(dut, code, cycles, acc)
            mean = sum(fines) / cycles
            assert abs(mean - code / 256) <= 1 / 256, (code, cycles, mean, code / 256)


@cocotb.test()
async def top_code_clamps(dut):
    """Above 1023: integer 1023 plus a carry stays 1023 (fine clamped)."""
    await setup(dut)
    fines, _ = await run(dut, (1 << 18) - 1, 300, 0)
    assert set(fines) == {1023}
