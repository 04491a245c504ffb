"""upward_clamp: the limit I_ref + H, the running average of I and its freeze."""
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer


async def setup(dut, integ=500, headroom=20):
    dut.rst_ni.value = 0
    dut.on_i.value = 0
    dut.load_i.value = 0
    dut.window_i.value = 0
    dut.hit_i.value = 0
    dut.integ_i.value = integ
    dut.headroom_i.value = headroom
    cocotb.start_soon(Clock(dut.clk_i, 25, units="ns").start())
    await Timer(30, "ns")
    dut.rst_ni.value = 1
    await FallingEdge(dut.clk_i)
    dut.load_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.load_i.value = 0
    dut.on_i.value = 1


async def windows(dut, n, hit=False):
    """n windows of 16 cycles; hit_i high through all of them if asked."""
    dut.hit_i.value = int(hit)
    for _ in range(n):
        for k in range(16):
            dut.window_i.value = int(k == 15)
            await RisingEdge(dut.clk_i)
            await FallingEdge(dut.clk_i)
    dut.window_i.value = 0
    dut.hit_i.value = 0


def reference(dut):
    return int(dut.ref_q.value) / 32


@cocotb.test()
async def limit(dut):
    """Locked, the limit is I_ref + H; unlocked it is the top code."""
    await setup(dut)
    await Timer(1, "ns")
    assert int(dut.upper_o.value) == 520
    dut.on_i.value = 0
    await Timer(1, "ns")
    assert int(dut.upper_o.value) == 1023


@cocotb.test()
async def average(dut):
    """I steps from 500 to 532: after 32 windows (12.8 us) I_ref has gone 1 - 1/e of
    the way, within a code; after 160 windows it is within a code of 532."""
    await setup(dut)
    dut.integ_i.value = 532
    await windows(dut, 32)
    expect = 532 - 32 * (31 / 32) ** 32
    assert abs(reference(dut) - expect) < 1.0 and abs(expect - (532 - 32 / math.e)) < 0.5, reference(dut)
    await windows(dut, 128)
    assert abs(reference(dut) - 532) < 1.0, reference(dut)


@cocotb.test()
async def freeze(dut):
    """The clamp acting after a quiet window freezes I_ref for 30 to 31 windows (12 us)
    and shows as active; hits during the freeze do not extend it, so a lasting hold
    lets I_ref follow after the freeze."""
    await setup(dut)
    dut.integ_i.value = 532
    await windows(dut, 2)
    start = reference(dut)
    await windows(dut, 1, hit=True)
    assert int(dut.active_o.value) == 1
    await windows(dut, 29, hit=True)
    assert reference(dut) == start and int(dut.active_o.value) == 1
    await windows(dut, 3, hit=True)
    assert int(dut.active_o.value) == 0 and reference(dut) > start


@cocotb.test()
async def new_hold_refreezes(dut):
    """After a quiet window a new hit freezes I_ref again."""
    await setup(dut)
    dut.integ_i.value = 532
    await windows(dut, 1, hit=True)
    await windows(dut, 33)
    assert int(dut.active_o.value) == 0
    await windows(dut, 1)
    await windows(dut, 1, hit=True)
    assert int(dut.active_o.value) == 1
