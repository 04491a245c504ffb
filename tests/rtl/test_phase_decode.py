"""phase_decode: every theta, single bubbles, every pattern, count wrap, A/B boundary."""
import random

import cocotb
from cocotb.triggers import Timer

from model.phase import decode, ideal_ph, sample


def word(ph, a, b):
    return (b << 14) | (a << 8) | ph


async def apply(dut, q):
    """Drive the TDC word and return the RTL's (theta, count, Phi)."""
    dut.q_i.value = q
    await Timer(1, "ns")
    Phi = int(dut.phi_o.value)
    return Phi & 7, Phi >> 3, Phi


@cocotb.test()
async def every_theta_clean(dut):
    """Clean patterns: theta as sampled, count = B + 1 (theta < 4) or A, Phi = 8*count + theta.
    B + 1 differs from A in every pair, so a swapped select shows."""
    for theta in range(8):
        for a, b in ((0, 40), (17, 5), (63, 20), (33, 63)):
            assert (b + 1) % 64 != a
            q = word(ideal_ph(theta), a, b)
            got = await apply(dut, q)
            count = (b + 1) % 64 if theta < 4 else a
            assert got == (theta, count, (8 * count + theta) % 512), (theta, a, b, got)
            assert got == decode(q)


@cocotb.test()
async def every_theta_single_bubble(dut):
    """One flipped bit: theta unchanged, except a flip of the boundary pair
    (ph[theta+1] set or ph[theta-3] cleared), which is the tie theta / theta+1 and gives theta+1."""
    for theta in range(8):
        for k in range(8):
            ph = ideal_ph(theta) ^ (1 << k)
            q = word(ph, 5, 4)
            got = await apply(dut, q)
            boundary = k in ((theta + 1) % 8, (theta - 3) % 8)
            expect_theta = (theta + 1) % 8 if boundary else theta
            assert got[0] == expect_theta, (theta, k, f"{ph:08b}", got)
            assert got == decode(q), (theta, k, got, decode(q))


@cocotb.test()
async def every_pattern_matches_model(dut):
    """All 256 ring patterns, each with random A and B, bit-exact with model/phase.py."""
    rng = random.Random(cocotb.RANDOM_SEED)
    for ph in range(256):
        q = word(ph, rng.randrange(64), rng.randrange(64))
        got = await apply(dut, q)
        assert got == decode(q), (f"{ph:08b}", got, decode(q))


@cocotb.test()
async def count_wrap(dut):
    """Counter wrap 63 -> 0: Phi runs 504..511 then 0..7 with no jump."""
    phis = []
    for i in range(16):
        phase = 63 + i / 8 + 1 / 16          # eighths 504.5 .. 519.5
        phis.append((await apply(dut, sample(phase)))[2])
    assert phis == [(504 + i) % 512 for i in range(16)], phis
    # B = 63 at theta < 4 gives count 0
    assert await apply(dut, word(ideal_ph(2), 63, 63)) == (2, 0, 2)
    assert await apply(dut, word(ideal_ph(6), 63, 62)) == (6, 63, 510)


@cocotb.test()
async def ab_boundary(dut):
    """A changes just after ph0 rises, B just after ph4 rises (architecture.md).

    At theta = 3/4 (ph4 rising, ph0 falling) A is settled and B may be old or new;
    at theta = 7/0 (ph0 rising, ph4 falling) B is settled and A may be old or new.
    The boundary pair may also read both high or both low. Phi must come out as
    one of the two eighths beside the boundary, with the right count."""
    for whole in (0, 31, 62, 63):
        # 3/4 boundary, phase whole + 1/2: decoded 4, count A = whole
        for late in (False, True):
            q_near = sample(whole + 0.5 - 1e-9, b_late=late)    # theta 3
            q_past = sample(whole + 0.5 + 1e-9, b_late=late)    # theta 4, B maybe old
            assert (await apply(dut, q_near))[2] == (8 * whole + 3) % 512
            assert (await apply(dut, q_past))[2] == (8 * whole + 4) % 512
            a = whole % 64
            b = (whole if not late else whole - 1) % 64
            for ph in (ideal_ph(3) | (1 << 4), ideal_ph(3) & ~1):   # pair both high / both low
                got = await apply(dut, word(ph, a, b))
                assert got == (4, a, (8 * whole + 4) % 512), (whole, late, f"{ph:08b}", got)
        # 7/0 boundary, phase whole + 1: decoded 0, count B + 1 = whole + 1
        for late in (False, True):
            q_near = sample(whole + 1 - 1e-9)                     # theta 7
            q_past = sample(whole + 1 + 1e-9, a_late=late)        # theta 0, A maybe old
            assert (await apply(dut, q_near))[2] == (8 * whole + 7) % 512
            assert (await apply(dut, q_past))[2] == (8 * whole + 8) % 512
            a = (whole + (0 if late else 1)) % 64
            b = whole % 64
            for ph in (ideal_ph(7) | 1, ideal_ph(7) & ~(1 << 4)):
                got = await apply(dut, word(ph, a, b))
                assert got == (0, (whole + 1) % 64, (8 * whole + 8) % 512), (whole, late, f"{ph:08b}", got)
