"""serial_math: N_eff, lock thresholds, calibrated Ki and clamp headroom, each
against a value worked out by hand from the rule it implements."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

IDLE = 8


async def setup(dut):
    dut.rst_ni.value = 0
    for name in ("config_i", "rescale_i", "scale_i", "fallback_i", "write_fast_i", "write_slow_i"):
        getattr(dut, name).value = 0
    dut.span_i.value = 74
    dut.target_i.value = 1024
    dut.guard_i.value = 0
    dut.lock_trim_i.value = 0
    dut.lol_trim_i.value = 0
    dut.write_ki_i.value = 0
    cocotb.start_soon(Clock(dut.clk_i, 25, units="ns").start())
    await Timer(30, "ns")
    dut.rst_ni.value = 1
    await RisingEdge(dut.clk_i)


async def pulse(dut, name):
    await FallingEdge(dut.clk_i)
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk_i)
    getattr(dut, name).value = 0


async def settle(dut, limit=200):
    """Wait until the unit is idle again; returns the cycles taken."""
    for n in range(limit):
        await RisingEdge(dut.clk_i)
        await Timer(1, "ns")
        if int(dut.op_q.value) == IDLE and int(dut.pending_q.value) == 0:
            return n
    raise AssertionError("serial_math did not finish")


def outputs(dut):
    return {
        "n_eff": int(dut.n_eff_o.value), "ki_fast": int(dut.ki_fast_o.value),
        "ki_slow": int(dut.ki_slow_o.value), "lock": int(dut.lock_threshold_o.value),
        "lol": int(dut.lol_threshold_o.value), "headroom": int(dut.headroom_o.value),
    }


@cocotb.test()
async def reset_values(dut):
    """After reset: N = 16.0, Ki 3.0 and 0.406, thresholds 5 and 20 eighths, H 17 codes."""
    await setup(dut)
    assert outputs(dut) == {"n_eff": 1024, "ki_fast": 0x3C, "ki_slow": 0x0D,
                            "lock": 5, "lol": 20, "headroom": 17}
    assert int(dut.target_ready_o.value) == 1


@cocotb.test()
async def effective_target(dut):
    """N_eff = N_t (128 - gb) / 128, rounded down, in fallback; N_t in adaptive."""
    await setup(dut)
    cases = [  # target, gb, fallback, N_eff
        (1024, 8, 1, 960), (800, 15, 1, 706), (800, 15, 0, 800), (512, 1, 1, 508),
        (1024, 0, 1, 1024), (1025, 0, 0, 1025),
    ]
    for target, gb, fallback, expect in cases:
        dut.target_i.value, dut.guard_i.value, dut.fallback_i.value = target, gb, fallback
        await pulse(dut, "config_i")
        assert int(dut.target_ready_o.value) == 0
        await settle(dut)
        assert int(dut.target_ready_o.value) == 1
        assert int(dut.n_eff_o.value) == expect, (target, gb, fallback, int(dut.n_eff_o.value))


@cocotb.test()
async def thresholds(dut):
    """Lock within max(2, t 128 N_eff / 16384) and loss over t 128 N_eff / 4096 eighths,
    t = 41 plus the signed trims, rounded down; the floor of 2 is the lock detector's."""
    await setup(dut)
    cases = [  # target, lock trim, lol trim, lock, lol
        (1024, 0, 0, 5, 20), (512, 0, 0, 2, 10), (800, 0, 0, 4, 16),
        (1024, 10, 0x36, 6, 15), (1024, 0x36, 10, 3, 25), (513, 0, 0, 2, 10),
    ]
    for target, lock_trim, lol_trim, lock, lol in cases:
        dut.target_i.value = target
        dut.lock_trim_i.value, dut.lol_trim_i.value = lock_trim, lol_trim
        await pulse(dut, "config_i")
        await settle(dut)
        got = outputs(dut)
        assert (got["lock"], got["lol"]) == (lock, lol), (target, lock_trim, lol_trim, got)


@cocotb.test()
async def calibrated_gains(dut):
    """Ki = nominal x 74 / span, back to a 4-bit mantissa: span 74 keeps 3.0 and 0.406;
    37 doubles them (6.0, 0.8125); 148 halves them (1.5, and 0.219 for the slow gear,
    whose shift cannot go below 0); 100 gives 2.25 and 0.3125 (2.22 and 0.30 asked). Without the scale
    flag the nominal values stay."""
    await setup(dut)
    dut.scale_i.value = 1
    for span, fast, slow in ((74, 0x3C, 0x0D), (37, 0x4C, 0x1D), (148, 0x2C, 0x07), (100, 0x39, 0x0A)):
        dut.span_i.value = span
        await pulse(dut, "rescale_i")
        await settle(dut)
        got = outputs(dut)
        assert (got["ki_fast"], got["ki_slow"]) == (fast, slow), (span, hex(got["ki_fast"]), hex(got["ki_slow"]))
    dut.scale_i.value = 0
    dut.span_i.value = 37
    await pulse(dut, "rescale_i")
    await settle(dut)
    assert (int(dut.ki_fast_o.value), int(dut.ki_slow_o.value)) == (0x3C, 0x0D)


@cocotb.test()
async def headroom(dut):
    """H in fine codes = H_frac 8 N / K: adaptive 0.49 % at N = 16 is 80/1024 cycle, 17
    codes at span 74 and 34 at span 37; fallback gb = 8 is 15/16 of it, 960/1024 cycle,
    207 codes; gb = 0 takes the 0.1 % floor, 16/1024 cycle, 3 codes."""
    await setup(dut)
    for fallback, gb, span, expect in ((0, 0, 74, 17), (0, 0, 37, 34), (1, 8, 74, 207),
                                       (1, 0, 74, 3), (1, 15, 37, 778)):
        dut.fallback_i.value, dut.guard_i.value, dut.span_i.value = fallback, gb, span
        await pulse(dut, "rescale_i")
        await settle(dut)
        assert int(dut.headroom_o.value) == expect, (fallback, gb, span, int(dut.headroom_o.value))


@cocotb.test()
async def target_moves(dut):
    """A change of N_eff is flagged for one cycle, small below 32/64, large from 32/64,
    in both directions."""
    await setup(dut)
    for target, small in ((1000, 1), (1024, 1), (992, 0), (1023, 1), (1054, 1), (1087, 0)):
        target = min(target, 2047)
        dut.target_i.value = target
        await pulse(dut, "config_i")
        moved = []
        for _ in range(40):
            await RisingEdge(dut.clk_i)
            await Timer(1, "ns")
            if int(dut.target_moved_o.value):
                moved.append(int(dut.target_small_o.value))
        assert moved == [small], (target, moved)
    await pulse(dut, "config_i")
    for _ in range(40):
        await RisingEdge(dut.clk_i)
        await Timer(1, "ns")
        assert int(dut.target_moved_o.value) == 0


@cocotb.test()
async def gain_write(dut):
    """A written Ki is taken at once and kept by a later target pass."""
    await setup(dut)
    dut.write_ki_i.value = 0x25
    await pulse(dut, "write_fast_i")
    assert int(dut.ki_fast_o.value) == 0x25 and int(dut.ki_slow_o.value) == 0x0D
    dut.write_ki_i.value = 0x11
    await pulse(dut, "write_slow_i")
    dut.target_i.value = 900
    await pulse(dut, "config_i")
    await settle(dut)
    assert (int(dut.ki_fast_o.value), int(dut.ki_slow_o.value)) == (0x25, 0x11)


@cocotb.test()
async def rescale_while_busy(dut):
    """A calibration that ends during the target part waits for it: both results land.
    A rescale during the ratio part restarts it, and a write then is still taken."""
    await setup(dut)
    dut.target_i.value = 512
    await pulse(dut, "config_i")
    for _ in range(5):
        await RisingEdge(dut.clk_i)
    dut.scale_i.value = 1
    dut.span_i.value = 37
    await pulse(dut, "rescale_i")
    await settle(dut)
    got = outputs(dut)
    assert (got["n_eff"], got["lock"], got["lol"], got["ki_fast"]) == (512, 2, 10, 0x4C), got
    assert got["headroom"] == 17, got
    dut.span_i.value = 74
    await pulse(dut, "rescale_i")
    dut.target_i.value = 1024
    await pulse(dut, "config_i")
    await settle(dut)
    got = outputs(dut)
    assert (got["n_eff"], got["lock"], got["ki_fast"], got["headroom"]) == (1024, 5, 0x3C, 17), got
