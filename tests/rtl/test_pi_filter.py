"""pi_filter against reference.py: random e in both gears, fallback N_eff, clamps and
saturation at both ends, preload and hold."""
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from reference import CODE_MAX, d_phi, error, n_eff, pi_step

T_NS = 25


class Ref:
    """The filter's registers as the reference equations update them."""

    def __init__(self):
        self.I, self.Phi_prev, self.valid, self.sat = 512 * 256, 0, False, False


async def setup(dut):
    for name in ("run_i", "preload_i", "preload_code_i", "phi_i", "fallback_i", "guard_i",
                 "gear_slow_i", "ki_fast_i", "kp_fast_i", "ki_slow_i", "kp_slow_i"):
        getattr(dut, name).value = 0
    dut.n_target_i.value = 1024
    cocotb.start_soon(Clock(dut.clk_i, T_NS, units="ns").start())
    dut.rst_ni.value = 0
    await Timer(3 * T_NS, "ns")
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    return Ref()


async def cycle(dut, ref, phi, run=1, preload=0, preload_code=0, **cfg):
    """Drive one reference cycle from a falling edge (where phi is captured) and check
    the code word before the rising edge and the registers after it."""
    dut.phi_i.value = phi
    dut.run_i.value = run
    dut.preload_i.value = preload
    dut.preload_code_i.value = preload_code
    for name, value in cfg.items():
        getattr(dut, name).value = value
    await Timer(T_NS / 2 - 1, "ns")          # just before the rising edge
    slow = int(dut.gear_slow_i.value)
    Ki = int((dut.ki_slow_i if slow else dut.ki_fast_i).value)
    Kp = int((dut.kp_slow_i if slow else dut.kp_fast_i).value)
    N_eff_q = n_eff(int(dut.n_target_i.value), int(dut.guard_i.value), int(dut.fallback_i.value))
    e_q = error(d_phi(phi, ref.Phi_prev), N_eff_q)
    if preload:
        I, code, sat = preload_code * 256, preload_code * 256, False
    elif run and ref.valid:
        I, code, sat = pi_step(ref.I, e_q, Ki, Kp)
    else:
        I, code, sat = ref.I, ref.I, False
    got_code = int(dut.code_o.value)
    assert got_code == code, f"code {got_code} != {code} (I {ref.I}, e_q {e_q}, Ki {Ki}, Kp {Kp})"
    await RisingEdge(dut.clk_i)
    ref.I, ref.Phi_prev, ref.valid, ref.sat = I, phi, True, sat
    await FallingEdge(dut.clk_i)
    assert int(dut.integ_q.value) == ref.I, (int(dut.integ_q.value), ref.I)
    assert int(dut.sat_o.value) == ref.sat, (int(dut.sat_o.value), ref.sat, ref.I)
    return ref.I, code, sat


def random_dphi(rng, N_q):
    """Mostly near 8*N (locked and acquiring), sometimes anywhere in 0..511."""
    if rng.random() < 0.2:
        return rng.randrange(512)
    return max(0, min(511, N_q // 8 + rng.randint(-40, 40)))


@cocotb.test()
async def random_error_both_gears(dut):
    """3000 cycles a gear of random dPhi, gains, targets and guardbands."""
    rng = random.Random(cocotb.RANDOM_SEED)
    ref = await setup(dut)
    phi = 0
    await cycle(dut, ref, phi, run=0, preload=1, preload_code=512)
    for slow in (0, 1):
        for n in range(3000):
            if n % 100 == 0:      # new gains and target every 100 cycles; small gains most often
                big = rng.random() < 0.3
                cfg = dict(gear_slow_i=slow,
                           ki_fast_i=rng.randrange(4096 if big else 1300),
                           kp_fast_i=rng.choice((0, rng.randrange(4096 if big else 600))),
                           ki_slow_i=rng.randrange(4096 if big else 200),
                           kp_slow_i=rng.choice((0, rng.randrange(4096 if big else 100))),
                           n_target_i=rng.randint(512, 1024),
                           fallback_i=rng.randrange(2), guard_i=rng.randrange(16))
            else:
                cfg = {}
            phi = (phi + random_dphi(rng, int(dut.n_target_i.value))) % 512
            await cycle(dut, ref, phi, **cfg)


@cocotb.test()
async def clamp_low_and_high(dut):
    """Driven to each end: I and code clamp to 0 and to 1023 + 255/256, sat set
    exactly in the cycles the reference clamps, and released when e turns."""
    ref = await setup(dut)
    cfg = dict(ki_fast_i=896, kp_fast_i=256, n_target_i=1024)   # Ki 3.5, Kp 1.0, N 16
    phi = 0
    await cycle(dut, ref, phi, run=0, preload=1, preload_code=40, **cfg)
    sats = []
    for _ in range(12):          # dPhi 8N + 2: e = -2 eighths, -9 codes a cycle
        phi = (phi + 130) % 512
        sats.append((await cycle(dut, ref, phi))[2])
    assert ref.I == 0 and any(sats), (ref.I, sats)
    phi = (phi + 128) % 512                      # e = 0: no clamp, I stays 0
    assert (await cycle(dut, ref, phi))[2] is False
    await cycle(dut, ref, phi, run=0, preload=1, preload_code=1015)
    sats = []
    for _ in range(12):          # e = +3 eighths
        phi = (phi + 125) % 512
        I, code, sat = await cycle(dut, ref, phi)
        sats.append(sat)
    assert ref.I == CODE_MAX and code == CODE_MAX and any(sats)
    phi = (phi + 135) % 512                      # e = -7: leaves the top
    I, code, sat = await cycle(dut, ref, phi)
    assert not sat and I < CODE_MAX


@cocotb.test()
async def clamp_code_only(dut):
    """Kp alone pushes the code past an end while I stays inside: code clamps, sat set."""
    ref = await setup(dut)
    phi = 0
    await cycle(dut, ref, phi, run=0, preload=1, preload_code=1022, ki_fast_i=0, kp_fast_i=4095)
    phi = (phi + 120) % 512                      # e = +8 eighths: Kp*e = 128 codes
    I, code, sat = await cycle(dut, ref, phi)
    assert I == 1022 * 256 and code == CODE_MAX and sat
    await cycle(dut, ref, phi, run=0, preload=1, preload_code=3)
    phi = (phi + 136) % 512                      # e = -8
    I, code, sat = await cycle(dut, ref, phi)
    assert I == 3 * 256 and code == 0 and sat


@cocotb.test()
async def hold_and_first_cycle(dut):
    """No update before the first registered Phi after reset; run low holds I."""
    ref = await setup(dut)
    # first cycle after reset: Phi[n-1] not yet valid, so no update even with run high
    I, code, sat = await cycle(dut, ref, 300, run=1, ki_fast_i=896, kp_fast_i=100)
    assert I == 512 * 256 and code == 512 * 256
    I, code, sat = await cycle(dut, ref, (300 + 100) % 512, run=1)   # e = +28 eighths
    assert I != 512 * 256
    held = I
    for step in (10, 200, 511):
        I, code, sat = await cycle(dut, ref, step, run=0)
        assert I == held and code == held
