"""loop_filter: the integral and proportional terms in their mantissa-and-shift form,
the clamps, the delta-sigma dither and the open-loop preload, each against a value
worked out by hand."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

KI_3 = 0x3C        # m 12, s 3: 3.0 fine LSB per eighth
KI_SLOW = 0x0D     # m 13, s 0: 0.40625


async def setup(dut, center=512, ki=KI_3, kp=0, upper=1023):
    dut.rst_ni.value = 0
    dut.run_i.value = 0
    dut.update_i.value = 0
    dut.center_i.value = center
    dut.error_i.value = 0
    dut.ki_i.value = ki
    dut.kp_i.value = kp
    dut.upper_i.value = upper
    cocotb.start_soon(Clock(dut.clk_i, 25, units="ns").start())
    await Timer(30, "ns")
    dut.rst_ni.value = 1
    await RisingEdge(dut.clk_i)          # preload the centre
    await FallingEdge(dut.clk_i)
    dut.run_i.value = 1
    dut.update_i.value = 1


async def step(dut, error):
    """Apply e for one cycle; returns (fine code out during the cycle, integrator after)."""
    await FallingEdge(dut.clk_i)
    dut.error_i.value = error & 0x7F
    await Timer(1, "ns")
    fine = int(dut.fine_o.value)
    await RisingEdge(dut.clk_i)
    await Timer(1, "ns")
    return fine, int(dut.integ_o.value)


@cocotb.test()
async def integral_steps(dut):
    """Ki = 3.0: e = +2 moves I and the code by +6, e = -3 by -9; a held cycle moves nothing."""
    await setup(dut)
    assert await step(dut, 2) == (518, 518)
    assert await step(dut, -3) == (509, 509)
    dut.update_i.value = 0
    assert await step(dut, 20) == (509, 509)


@cocotb.test()
async def slow_gear_dither(dut):
    """Ki = 13/32: sixteen cycles of e = +1 raise I by 6.5 codes; the dithered code
    then averages 518.5 over the next 32 cycles with e = 0, in steps of one code."""
    await setup(dut, ki=KI_SLOW)
    for _ in range(16):
        await step(dut, 1)
    assert int(dut.integ_q.value) == 512 * 32 + 16 * 13
    codes = [(await step(dut, 0))[0] for _ in range(32)]
    assert set(codes) == {518, 519}, codes
    assert sum(codes) == 32 * 518 + 16, codes


@cocotb.test()
async def shift_and_mantissa(dut):
    """Ki = m 2^s / 32 with unequal pairs: m 1 s 7 is 4.0 and m 8 s 2 is 1.0, so e = +4
    moves I by 16 and by 4."""
    await setup(dut, ki=0x71)
    assert (await step(dut, 4))[1] == 528
    dut.ki_i.value = 0x28
    assert (await step(dut, 4))[1] == 532


@cocotb.test()
async def proportional_term(dut):
    """Kp = 3.0 with Ki = 0: the code moves by Kp e in the cycle of e and returns; the
    integrator stays. Kp = 0.25 with e = +1 adds nothing (rounded down) and with e = -1
    subtracts one code."""
    await setup(dut, ki=0, kp=KI_3)
    assert await step(dut, 5) == (527, 512)
    assert await step(dut, 0) == (512, 512)
    assert await step(dut, -5) == (497, 512)
    dut.kp_i.value = 0x08
    assert await step(dut, 1) == (512, 512)
    assert await step(dut, -1) == (511, 512)


@cocotb.test()
async def upper_limit(dut):
    """With the limit at 515 the integrator stops there, the limit is flagged, and the
    proportional term is dropped while it holds; below the limit nothing is flagged."""
    await setup(dut, kp=KI_3, upper=515)
    await FallingEdge(dut.clk_i)
    dut.error_i.value = 1
    await Timer(1, "ns")
    assert (int(dut.fine_o.value), int(dut.limit_o.value)) == (518, 0)
    await RisingEdge(dut.clk_i)
    await Timer(1, "ns")
    assert int(dut.integ_o.value) == 515
    await FallingEdge(dut.clk_i)
    dut.error_i.value = 10
    await Timer(1, "ns")
    assert int(dut.limit_o.value) == 1
    assert int(dut.fine_o.value) == 515
    await RisingEdge(dut.clk_i)
    await Timer(1, "ns")
    assert int(dut.integ_o.value) == 515
    assert int(dut.sat_o.value) == 0


@cocotb.test()
async def range_ends(dut):
    """At the bottom the integrator stops at 0 and at the top at 1023, both flagged as
    saturation; the proportional term cannot carry the code past either end."""
    await setup(dut, center=5, kp=KI_3)
    assert await step(dut, -20) == (0, 0)
    assert int(dut.sat_o.value) == 1
    assert await step(dut, 0) == (0, 0)
    assert int(dut.sat_o.value) == 0
    dut.center_i.value = 1020
    dut.run_i.value = 0
    await step(dut, 0)
    dut.run_i.value = 1
    fine, integ = await step(dut, 3)
    assert (fine, integ) == (1023, 1023), (fine, integ)
    assert int(dut.sat_o.value) == 1


@cocotb.test()
async def open_loop_preload(dut):
    """While the loop is open the integrator follows the centre and the dither is cleared."""
    await setup(dut)
    await step(dut, 3)
    dut.run_i.value = 0
    dut.center_i.value = 300
    await step(dut, 7)
    assert int(dut.integ_q.value) == 300 * 32
    assert int(dut.dither_q.value) == 0
