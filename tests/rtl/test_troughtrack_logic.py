"""troughtrack_logic: reset values, manual mode, TARGET clamp (R1), latency (R3),
manual -> fallback hand-over, and closed loops against an ideal DCO and TDC."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from dco import F_REF, T_REF, dco_freq, f_zero_for
from model.phase import decode, sample
from reference import d_phi, dsm_step, error, n_eff, pi_step

T_NS = 25
KI_FAST, KI_SLOW = 896, 113          # 3.5 and 0.441 in 4.8 (architecture.md, Loop)
MANUAL, ADAPTIVE, FALLBACK = 0, 1, 2


async def start(dut, mode=MANUAL, target_q=1024, band=9, fine=512, guard=0, slow=0,
                ki_fast=KI_FAST, kp_fast=0, ki_slow=KI_SLOW, kp_slow=0, q=0):
    """Configure, start ref_clk, hold rst_n low 3 cycles and release it."""
    dut.cfg_mode.value = mode
    dut.cfg_target.value = target_q
    dut.cfg_guard.value = guard
    dut.cfg_band.value = band
    dut.cfg_fine.value = fine
    dut.cfg_ki_fast.value = ki_fast
    dut.cfg_kp_fast.value = kp_fast
    dut.cfg_ki_slow.value = ki_slow
    dut.cfg_kp_slow.value = kp_slow
    dut.seq_gear_slow.value = slow
    dut.tdc_q.value = q
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.ref_clk, T_NS, units="ns").start())
    await Timer(3 * T_NS + 3, "ns")
    dut.rst_n.value = 1


async def edge(dut):
    """Next rising edge; returns 0.5 ns after it, when tdc_q is valid and the
    registers of this edge show."""
    await RisingEdge(dut.ref_clk)
    await Timer(500, "ps")


class DcoTdc:
    """Ideal DCO (frequency linear in the fine code) sampled by an ideal TDC at each
    rising edge of ref_clk; tdc_q driven 0.5 ns after the edge."""

    def __init__(self, dut, f_zero, phase=0.3):
        self.dut, self.f_zero, self.phase = dut, f_zero, phase
        self.fine = int(dut.fine.value)       # code the DCO runs until the next edge
        self.words = []                       # TDC word of every edge

    async def step(self):
        """One reference cycle: the phase advances at the running code, the TDC samples
        it, and the code registered at this edge runs next. Returns the cycle's frequency."""
        await edge(self.dut)
        f = dco_freq(self.fine, self.f_zero)
        self.phase += f * T_REF
        self.words.append(sample(self.phase))
        self.dut.tdc_q.value = self.words[-1]
        self.fine = int(self.dut.fine.value)
        return f


@cocotb.test()
async def reset_values_and_manual(dut):
    """In reset: band 16, fine 512, quad_en 0; integrator 512.0. Manual mode (0 and 3):
    band and fine follow cfg_band/cfg_fine one edge later, quad_en high."""
    await start(dut, mode=MANUAL, band=9, fine=700)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    assert (int(dut.band.value), int(dut.fine.value), int(dut.quad_en.value)) == (16, 512, 0)
    assert int(dut.u_pi.integ_q.value) == 512 * 256
    dut.rst_n.value = 1
    await edge(dut)                      # synchroniser: released on the second edge
    assert int(dut.quad_en.value) == 0
    await edge(dut)
    await edge(dut)
    assert (int(dut.band.value), int(dut.fine.value), int(dut.quad_en.value)) == (9, 700, 1)
    for mode, band, fine in ((MANUAL, 3, 1), (3, 31, 1023), (MANUAL, 0, 0)):
        dut.cfg_mode.value, dut.cfg_band.value, dut.cfg_fine.value = mode, band, fine
        await edge(dut)
        assert (int(dut.band.value), int(dut.fine.value)) == (band, fine)
        assert int(dut.u_pi.integ_q.value) == fine * 256 and int(dut.quad_en.value) == 1


@cocotb.test()
async def capture_falling_edge(dut):
    """R8: tdc_q is captured on the falling edge of ref_clk, not on the rising edge
    whose sample it is. A word that changes just after a rising edge (as the
    samplers settle, ~0.5 ns) is the one taken; one that changes just after the
    falling edge is not."""
    await start(dut)
    for _ in range(3):
        await edge(dut)
    first, second = sample(100.3), sample(340.6)
    await RisingEdge(dut.ref_clk)
    dut.tdc_q.value = first                  # settles 0.5 ns after the rising edge
    await Timer(500, "ps")
    await FallingEdge(dut.ref_clk)
    await Timer(100, "ps")
    assert int(dut.q_cap.value) == first
    dut.tdc_q.value = second                 # changes after the falling edge
    await RisingEdge(dut.ref_clk)
    await Timer(100, "ps")
    assert int(dut.q_cap.value) == first     # the rising edge took nothing
    await FallingEdge(dut.ref_clk)
    await Timer(100, "ps")
    assert int(dut.q_cap.value) == second


@cocotb.test()
async def target_clamp(dut):
    """R1: TARGET in 5.6 on 11 bits; clamped to 8.0-16.0 on the whole value and flagged."""
    await start(dut)
    for _ in range(3):
        await edge(dut)
    cases = [(7.984375, 8.0, 1), (8.0, 8.0, 0), (12.5, 12.5, 0), (15.984375, 15.984375, 0),
             (16.0, 16.0, 0), (16.015625, 16.0, 1), (2047 / 64, 16.0, 1)]
    for written, held, flagged in cases:
        dut.cfg_target.value = round(written * 64)
        await edge(dut)
        assert int(dut.u_target.target_o.value) == round(held * 64), written
        assert int(dut.target_clamped.value) == flagged, written


@cocotb.test()
async def latency_d2(dut):
    """R3: what is counted. The loop runs at code 600 with dPhi = 8N exactly (e = 0).
    At rising edge n the TDC sample carries a step (dPhi[n] = 8N - 8). Counted: rising
    edges after n until `fine` changes, which must be 1 (code registered at n + 1).
    The DCO runs that code over (n + 1, n + 2], so the TDC first sees it in
    dPhi[n + 2]: D = 1 + 1 = 2, the architecture's count, which the model must use."""
    await start(dut, mode=ADAPTIVE, target_q=1024, fine=600)
    dut.cfg_mode.value = MANUAL
    phase = 0.3
    for _ in range(4):                          # manual: preload 600.0
        await edge(dut)
        phase += 16
        dut.tdc_q.value = sample(phase)
    dut.cfg_mode.value = ADAPTIVE
    for _ in range(6):                          # e = 0: code stays 600.0
        await edge(dut)
        phase += 16
        dut.tdc_q.value = sample(phase)
        assert int(dut.fine.value) == 600
    await edge(dut)                             # edge n: the step
    phase += 15
    dut.tdc_q.value = sample(phase)
    assert int(dut.fine.value) == 600           # registered at n: old code
    edges = 0
    while int(dut.fine.value) == 600 and edges < 8:
        await edge(dut)
        phase += 16
        dut.tdc_q.value = sample(phase)
        edges += 1
    assert edges == 1, f"fine changed {edges} edges after the sampling edge"
    assert int(dut.fine.value) == 600 + 8 * 7 // 2   # Ki*e = 3.5 * 8 eighths = 28 codes
    # The code of edge n + 1 reaches the TDC at n + 2: D = edges + 1.
    assert edges + 1 == 2


async def closed_loop(dut, *, mode, target_q, guard, slow, start_err, cycles, ki_fast=KI_FAST,
                      kp_fast=0):
    """Manual at code 512, which runs start_err off target, then `mode` for `cycles`
    reference cycles. Each fine code the RTL registers is checked bit-exact against the
    reference equations applied to the same TDC words. Returns the DCO's frequency
    error in each reference cycle, the first one still at the manual code."""
    N_eff_q = n_eff(target_q, guard, mode == FALLBACK)
    f_target = N_eff_q / 64 * F_REF
    await start(dut, mode=MANUAL, target_q=target_q, fine=512, guard=guard, slow=slow,
                ki_fast=ki_fast, kp_fast=kp_fast)
    for _ in range(3):
        await edge(dut)
    loop = DcoTdc(dut, f_zero_for(f_target * (1 + start_err), 512))
    for _ in range(4):                           # manual, outputs running
        await loop.step()
    assert loop.fine == 512 and int(dut.quad_en.value) == 1
    dut.cfg_mode.value = mode
    Ki, Kp = (KI_SLOW, 0) if slow else (ki_fast, kp_fast)
    I, acc = int(dut.u_pi.integ_q.value), int(dut.u_dsm.acc_q.value)
    assert I == 512 * 256                        # preloaded with the manual code
    errors = []
    for n in range(cycles):
        f = await loop.step()
        errors.append(f / f_target - 1)
        # this edge registered the code of the sample one edge back (captured half a cycle later)
        Phi, Phi_prev = decode(loop.words[-2])[2], decode(loop.words[-3])[2]
        I, code, _ = pi_step(I, error(d_phi(Phi, Phi_prev), N_eff_q), Ki, Kp)
        acc, fine = dsm_step(acc, code)
        assert loop.fine == fine, f"cycle {n}: RTL fine {loop.fine}, reference {fine}"
        assert int(dut.band.value) == 9 and int(dut.quad_en.value) == 1
    return errors


@cocotb.test()
async def handover_manual_to_fallback(dut):
    """Leaving manual mode preloads the integrator: the first fine code out is the
    manual code plus the first correction (no jump to the reset value 512 or elsewhere)."""
    await start(dut, mode=MANUAL, target_q=1024, fine=700, guard=0)
    for _ in range(3):
        await edge(dut)
    loop = DcoTdc(dut, f_zero_for(0.98 * 640e6, 700))
    for _ in range(4):
        await loop.step()
    assert loop.fine == 700 and int(dut.u_pi.integ_q.value) == 700 * 256
    dut.cfg_mode.value = FALLBACK
    acc = int(dut.u_dsm.acc_q.value)
    await loop.step()
    e_q = error(d_phi(decode(loop.words[-2])[2], decode(loop.words[-3])[2]), 1024)
    I, code, _ = pi_step(700 * 256, e_q, KI_FAST, 0)
    assert loop.fine == dsm_step(acc, code)[1], (loop.fine, code / 256)
    assert I == 700 * 256 + (KI_FAST * e_q + 4) // 8
    assert abs(loop.fine - 700) <= abs(KI_FAST * e_q) / 2048 + 1, (loop.fine, e_q)
    assert int(dut.quad_en.value) == 1


@cocotb.test()
async def lock_fast_gear_from_minus_2pct(dut):
    """The closed-loop case: N = 16, fallback with gb = 0 (the 1 MHz gear), started 2 %
    slow. Locked within 32 cycles: every cycle from 32 to 63 within +-0.25 %, and the
    mean of cycles 32-47 within +-0.1 %."""
    errors = await closed_loop(dut, mode=FALLBACK, target_q=1024, guard=0, slow=0,
                               start_err=-0.02, cycles=64)
    late = [100 * x for x in errors[32:]]
    dut._log.info("error %% by cycle: %s", " ".join(f"{100 * x:.3f}" for x in errors))
    assert max(abs(x) for x in late) <= 0.25, late
    assert abs(sum(late[:16]) / 16) <= 0.1, sum(late[:16]) / 16


@cocotb.test()
async def lock_fast_gear_with_kp(dut):
    """The same with Kp = 1.0: the P path delays nothing and still locks in 32 cycles."""
    errors = await closed_loop(dut, mode=FALLBACK, target_q=1024, guard=0, slow=0,
                               start_err=-0.02, cycles=64, kp_fast=256)
    late = [100 * x for x in errors[32:]]
    assert max(abs(x) for x in late) <= 0.25, late


@cocotb.test()
async def lock_slow_gear_adaptive(dut):
    """Adaptive mode in the 100 kHz gear at N = 12.5 from +2 %: within +-0.25 % by
    cycle 256 (the gear's time constant is about 65 cycles) and held to 320."""
    errors = await closed_loop(dut, mode=ADAPTIVE, target_q=800, guard=0, slow=1,
                               start_err=0.02, cycles=320)
    late = [100 * x for x in errors[256:]]
    assert max(abs(x) for x in late) <= 0.25, late


@cocotb.test()
async def fallback_guardband(dut):
    """Fallback, gb = 8: the loop settles at N_eff = 16 - round(16*8/128) = 15.0 (600 MHz)."""
    errors = await closed_loop(dut, mode=FALLBACK, target_q=1024, guard=8, slow=0,
                               start_err=-0.02, cycles=64)
    late = [100 * x for x in errors[32:]]
    assert max(abs(x) for x in late) <= 0.25, late
