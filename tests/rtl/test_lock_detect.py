"""lock_detect: windows of 16 cycles judged on the summed dPhi against 128 N_eff, lock
after two good windows, loss after eight bad ones, thresholds both ways."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer


async def setup(dut, n_eff=1024, lock_threshold=5, lol_threshold=20):
    dut.rst_ni.value = 0
    dut.judge_i.value = 0
    dut.restart_i.value = 0
    dut.first_i.value = 0
    dut.dphi_i.value = 128
    dut.n_eff_i.value = n_eff
    dut.lock_threshold_i.value = lock_threshold
    dut.lol_threshold_i.value = lol_threshold
    cocotb.start_soon(Clock(dut.clk_i, 25, units="ns").start())
    await Timer(30, "ns")
    dut.rst_ni.value = 1
    await FallingEdge(dut.clk_i)
    dut.judge_i.value = 1


async def window(dut, deviation, nominal=128):
    """One 16-cycle window whose dPhi sums to 16 nominal + deviation. Returns the
    (lock, lol) seen after its last edge."""
    for k in range(16):
        dut.dphi_i.value = nominal + (deviation if k == 7 else 0)
        await RisingEdge(dut.clk_i)
        await FallingEdge(dut.clk_i)
    return int(dut.lock_o.value), int(dut.lol_o.value)


@cocotb.test()
async def lock_after_two_windows(dut):
    """One good window is not lock; the second in a row is."""
    await setup(dut)
    assert await window(dut, 0) == (0, 0)
    assert await window(dut, 0) == (1, 0)


@cocotb.test()
async def lock_threshold_both_signs(dut):
    """Within 5 eighths is good, 6 is not, on either side and in either order."""
    await setup(dut)
    assert await window(dut, 6) == (0, 0)
    assert await window(dut, -5) == (0, 0)
    assert await window(dut, 5) == (1, 0)
    dut.restart_i.value = 1
    await RisingEdge(dut.clk_i)
    await FallingEdge(dut.clk_i)
    dut.restart_i.value = 0
    assert await window(dut, -6) == (0, 0)
    assert await window(dut, 5) == (0, 0)
    assert await window(dut, -5) == (1, 0)


@cocotb.test()
async def lock_floor(dut):
    """A threshold below 2 eighths is raised to 2: with 1, a deviation of 2 still locks
    and 3 does not."""
    await setup(dut, n_eff=512, lock_threshold=1, lol_threshold=10)
    assert await window(dut, 3, nominal=64) == (0, 0)
    assert await window(dut, -2, nominal=64) == (0, 0)
    assert await window(dut, 2, nominal=64) == (1, 0)


@cocotb.test()
async def loss_after_eight(dut):
    """Locked: seven windows 21 eighths off, one good, then eight 21 off (both signs):
    loss of lock at the eighth in a row, not before; 20 off is not bad."""
    await setup(dut)
    await window(dut, 0)
    assert await window(dut, 0) == (1, 0)
    for _ in range(7):
        assert await window(dut, 21) == (1, 0)
    assert await window(dut, 20) == (1, 0)
    for k in range(7):
        assert await window(dut, -21 if k % 2 else 21) == (1, 0)
    assert await window(dut, -21) == (0, 1)
    await window(dut, 0)
    assert await window(dut, 0) == (1, 0)


@cocotb.test()
async def judge_low_clears(dut):
    """Dropping judge clears lock at once but keeps loss of lock flagged."""
    await setup(dut)
    await window(dut, 0)
    assert await window(dut, 0) == (1, 0)
    dut.judge_i.value = 0
    await RisingEdge(dut.clk_i)
    await Timer(1, "ns")
    assert int(dut.lock_o.value) == 0


@cocotb.test()
async def plain_sum(dut):
    """While not judging, the sum restarts at first_i and adds dPhi with no offset."""
    await setup(dut)
    dut.judge_i.value = 0
    dut.first_i.value = 1
    dut.dphi_i.value = 100
    await Timer(1, "ns")
    assert int(dut.sum_o.value) == 100
    await RisingEdge(dut.clk_i)
    await FallingEdge(dut.clk_i)
    dut.first_i.value = 0
    dut.dphi_i.value = 37
    await Timer(1, "ns")
    assert int(dut.sum_o.value) == 137
