"""phase_meter: falling-edge capture, dPhi and the error e = 8 N_eff - dPhi with its
wrap, fraction carry and limits."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.phase import sample


async def setup(dut, n_eff=1024):
    dut.rst_ni.value = 0
    dut.n_eff_i.value = n_eff
    dut.tdc_q_i.value = sample(0.3)
    cocotb.start_soon(Clock(dut.clk_i, 25, units="ns").start())
    await Timer(30, "ns")
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1


async def run(dut, advances, phase=0.3):
    """Feed a TDC word per reference cycle, phase advancing by each entry (DCO cycles),
    0.5 ns after each rising edge. Returns (dPhi, e) for each advance, in order."""
    results = []
    for advance in advances + [0, 0]:
        await RisingEdge(dut.clk_i)
        await Timer(500, "ps")
        if int(dut.valid_o.value):
            e = int(dut.error_o.value)
            results.append((int(dut.dphi_o.value), e - 128 if e & 64 else e))
        phase += advance
        dut.tdc_q_i.value = sample(phase)
    assert len(results) >= len(advances), results
    return results[:len(advances)]


@cocotb.test()
async def error_signs(dut):
    """At N = 16 (128 eighths): 16.0 cycles gives e = 0, 16.5 gives dPhi 132 and e = -4,
    15.25 gives 122 and +6, in both orders."""
    await setup(dut)
    got = await run(dut, [16.0] * 4 + [16.5, 15.25, 15.25, 16.5])
    assert got[-4:] == [(132, -4), (122, 6), (122, 6), (132, -4)], got


@cocotb.test()
async def counter_wrap(dut):
    """The 64-cycle counter wraps every fourth cycle at N = 16; dPhi and e run on."""
    await setup(dut)
    got = await run(dut, [16.0] * 12 + [17.0] * 6)
    assert all(d == (128, 0) for d in got[1:11]), got
    assert all(d == (136, -8) for d in got[-5:]), got


@cocotb.test()
async def error_limits(dut):
    """e is limited to -32 and +31 eighths: 30 cycles at N = 16 give -32, 4 cycles +31,
    and 12.0 cycles exactly +32, which is limited to +31."""
    await setup(dut)
    got = await run(dut, [16.0] * 3 + [30.0, 4.0, 12.0, 12.125])
    assert got[-4:] == [(240, -32), (32, 31), (96, 31), (97, 31)], got


@cocotb.test()
async def fraction_carry(dut):
    """N = 16.015625 is 128.125 eighths: over 8 cycles at exactly 16 DCO cycles each,
    e is 0 seven times and +1 once."""
    await setup(dut, n_eff=1025)
    got = await run(dut, [16.0] * 20)
    errors = [e for _, e in got[2:18]]
    assert sorted(errors[:8]) == [0] * 7 + [1] and sorted(errors[8:]) == [0] * 7 + [1], errors


@cocotb.test()
async def capture_falling_edge(dut):
    """The word is taken at the falling edge: a word that changes just after the rising
    edge is seen, one that changes just after the falling edge is not."""
    await setup(dut)
    for _ in range(3):
        await RisingEdge(dut.clk_i)
    await Timer(500, "ps")
    dut.tdc_q_i.value = sample(100.3)
    await FallingEdge(dut.clk_i)
    await Timer(100, "ps")
    dut.tdc_q_i.value = sample(300.6)
    await RisingEdge(dut.clk_i)
    await Timer(1, "ns")
    assert int(dut.phi_prev_q.value) == (8 * 100 + 2) % 512
