"""The RTL closed around the model: ref_clk, code register, DCO, TDC and quad."""
import json
import os
import pathlib
import sys
import time

import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model import dco as dco_model
from model.fit import load
from model.measure import bandwidth as bandwidth_of, cycle_frequency, impulse_response
from model.phase import decode, sample
from model.quad import Quad

CTRL, TARGET, GUARD, MANUAL_CODE, GAIN_FAST, GAIN_SLOW, STATUS, CODE = range(8)
MANUAL, ADAPTIVE, FALLBACK = 0, 1, 2
STATUS_BITS = dict(lock=0, lol=1, saturation=2, clamp=3, cal_fail=4, gain_valid=5,
                   target_clamped=6, quad_en=7)

READ_BEFORE_PS = 200          # band_d/fine_d are read this long before the rising edge
START_CODE_CYCLES = 32        # a start code must reach the code register within this many cycles


def fit_from_env():
    path = os.environ.get("TROUGHTRACK_FIT")
    if not path:
        raise RuntimeError("TROUGHTRACK_FIT is not set")
    return load(path)


def out_dir():
    path = pathlib.Path(os.environ.get("TROUGHTRACK_OUT", "build/loop"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def report(name, **figures):
    """Write a case's figures to TROUGHTRACK_OUT/<name>.json and say them on stderr."""
    corner = os.environ.get("TROUGHTRACK_CORNER", "")
    (out_dir() / f"{name}.json").write_text(json.dumps(figures, indent=1) + "\n")
    text = " ".join(f"{k}={v:.6g}" if isinstance(v, float) else f"{k}={v}"
                    for k, v in figures.items())
    print(f"[{corner}] {name}: {text}", file=sys.stderr, flush=True)


def progress(text):
    corner = os.environ.get("TROUGHTRACK_CORNER", "")
    print(f"[{corner}] {text}", file=sys.stderr, flush=True)


def n_to_word(n):
    """N in the 5.6 format of TARGET."""
    return int(round(n * 64))


def value(signal, name):
    """An output's integer value; an unknown bit fails the case."""
    resolved = signal.value
    if not resolved.is_resolvable:
        raise AssertionError(f"{name} is unknown: {resolved.binstr}")
    return int(resolved)


class Loop:
    """One reference cycle at a time: read the logic's next code, clock the code
    register, place the DCO edges, drive the TDC word, clock the divider."""

    def __init__(self, dut, fit, supply=None, seed=1, jitter=True, carry=True, watch_status=False,
                 start_code=None):
        """supply: [(t, v), ...] with t from the start of the case; set_supply takes simulation times.

        start_code: (band, fine) that the DCO runs from the start until the logic
        first drives it, for a fit that holds only that code's band. The logic's
        reset code is then never modelled, so a case may use it only where the
        cycles before that code reach the register are not looked back on.
        """
        self.dut, self.fit = dut, fit
        self.period_ps = int(round(1e12 / fit["ref_hz"]))
        self.t_ref = self.period_ps * 1e-12
        self.settle_ps = int(round(fit["tdc_settle_ps"]))
        self.codereg_delay = 1e-12 * fit["codereg_delay_ps"]
        self.t_base = get_sim_time("ps") * 1e-12
        self.supply_points = [(self.t_base + t, v) for t, v in supply or [(0.0, fit["vdd"])]]
        self.seed, self.jitter, self.carry = seed, jitter, carry
        self.watch_status = watch_status
        self.start_code = start_code
        self.writes = []
        self.dco = None
        self.quad = Quad()
        self.fed_until = -1.0
        self.t_release = None
        self.records = {k: [] for k in ("t", "phase", "band", "fine", "lock", "lol",
                                        "quad_en", "word", "status")}
        self.wall = time.time()

    # Stimulus
    def set_supply(self, points):
        """Replace the supply waveform from now on: [(t, v), ...], times in seconds."""
        self.supply_points = points
        if self.dco:
            self.dco.supply = dco_model.supply_pwl(points)

    def supply_step(self, t_start, dv, t_end=None, edge=2e-9):
        """A supply step of dv at t_start, with edge-long ramps, released at t_end if given.

        Times are simulation times, as now() gives them."""
        vdd = self.fit["vdd"]
        points = [(0.0, vdd), (t_start, vdd), (t_start + edge, vdd + dv)]
        if t_end is not None:
            points += [(t_end, vdd + dv), (t_end + edge, vdd)]
        self.set_supply(points)

    def write(self, addr, data):
        """Queue a register write for the next rising edge."""
        self.writes.append((addr, data))

    async def read(self, addr):
        """Combinational read of a register, between edges."""
        self.dut.reg_addr.value = addr
        await Timer(1, "ps")
        return value(self.dut.reg_rdata, "reg_rdata")

    # Time
    def now(self):
        return get_sim_time("ps") * 1e-12

    async def start(self, reset_cycles=4, mode=None, target=None, guard=None):
        """Hold rst_n low for reset_cycles, release it at a falling edge of ref_clk, run
        three cycles and queue the writes of mode, target and guard given."""
        dut = self.dut
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.tdc_q.value = 0
        self.edge_ps = get_sim_time("ps") + self.period_ps
        await Timer(self.period_ps // 2, "ps")
        band, fine = value(dut.band_d, "band_d"), value(dut.fine_d, "fine_d")
        if self.start_code is not None:
            band, fine = self.start_code
        self.dco = dco_model.Dco(self.fit, dco_model.supply_pwl(self.supply_points), band, fine,
                                 seed=self.seed, jitter=self.jitter, carry=self.carry,
                                 t0=self.now())
        await self.cycles(reset_cycles)

        # Release before the next edge's code read, also where the TDC settles sooner than that read
        await Timer(self.period_ps // 2 - max(self.settle_ps, 2 * READ_BEFORE_PS), "ps")
        dut.rst_n.value = 1
        self.t_release = self.now()

        # Writes wait out the logic's reset synchroniser, which releases on the second edge
        await self.cycles(3)
        for addr, data in ((CTRL, mode), (TARGET, target), (GUARD, guard)):
            if data is not None:
                self.write(addr, data)

    async def cycles(self, count, stop=None):
        """Run count reference cycles, or fewer when stop(self) turns true after one."""
        dut = self.dut
        for _ in range(count):
            t_edge = self.edge_ps * 1e-12

            # Next code, and this edge's register write
            await Timer(self.edge_ps - READ_BEFORE_PS - get_sim_time("ps"), "ps")
            band, fine = value(dut.band_d, "band_d"), value(dut.fine_d, "fine_d")
            if self.writes:
                addr, data = self.writes.pop(0)
                dut.reg_we.value, dut.reg_addr.value, dut.reg_wdata.value = 1, addr, data
            if self.start_code == (band, fine):
                self.start_code = None
            if self.start_code is None:
                self.dco.set_code(t_edge + self.codereg_delay, band, fine)
            elif len(self.records["t"]) >= START_CODE_CYCLES:
                raise AssertionError(f"the logic did not drive the start code {self.start_code} "
                                     f"within {START_CODE_CYCLES} cycles")

            # Rising edge: the TDC samples the DCO phase
            await Timer(READ_BEFORE_PS, "ps")
            dut.ref_clk.value = 1
            phase = self.dco.phase_at(t_edge)
            word = sample(phase)
            await Timer(self.settle_ps, "ps")
            dut.tdc_q.value = word
            dut.reg_we.value = 0
            lock, lol = value(dut.lock, "lock"), value(dut.lol, "lol")
            quad_en = value(dut.quad_en, "quad_en")
            status = await self.read(STATUS) if self.watch_status else 0

            # Divider: the edges of the cycle just ended, under last cycle's quad_en
            en = self.records["quad_en"][-1] if self.records["quad_en"] else 0
            fresh = [e for e in self.dco.edges if self.fed_until < e <= t_edge]
            self.quad.feed(fresh, en)
            if fresh:
                self.fed_until = fresh[-1]
            self.dco.forget(t_edge)

            # Falling edge
            await Timer(self.edge_ps + self.period_ps // 2 - get_sim_time("ps"), "ps")
            dut.ref_clk.value = 0
            self.edge_ps += self.period_ps

            for key, item in (("t", t_edge), ("phase", phase), ("band", band), ("fine", fine),
                              ("lock", lock), ("lol", lol), ("quad_en", quad_en),
                              ("word", word), ("status", status)):
                self.records[key].append(item)
            if stop is not None and stop(self):
                return

    async def until(self, condition, limit):
        """Run until condition(self) holds after a cycle; False when limit cycles pass first."""
        for _ in range(limit):
            await self.cycles(1)
            if condition(self):
                return True
        return False

    # Records
    def array(self, key):
        return np.asarray(self.records[key], dtype=float)

    def frequency(self):
        """(t_end, f): end time and frequency of each reference cycle, from the DCO's edges."""
        t, phase = self.array("t"), self.array("phase")
        return t[1:], cycle_frequency(t, phase)

    def dphi(self):
        """dPhi of each cycle, decoded from the TDC words as the logic decodes them."""
        phi = np.array([decode(w)[2] for w in self.records["word"]])
        return np.diff(phi) % 512

    def status_bit(self, name):
        return (np.asarray(self.records["status"], dtype=int) >> STATUS_BITS[name]) & 1

    def elapsed(self):
        return time.time() - self.wall


# Shared steps of the closed-loop cases
async def cold_start(dut, fit, n, mode=ADAPTIVE, guard=0, **options):
    """Reset, then the mode, TARGET and GUARD written in the first cycles after release."""
    loop = Loop(dut, fit, **options)
    await loop.start(mode=mode, target=n_to_word(n), guard=guard)
    return loop


def is_locked(loop):
    return bool(loop.records["lock"]) and loop.records["lock"][-1] == 1


async def wait_lock(loop, limit_s):
    """Run until the lock flag is asserted; fail after limit_s."""
    limit = int(round(limit_s / loop.t_ref))
    if not await loop.until(is_locked, limit):
        raise AssertionError(f"no lock flag within {limit_s * 1e6:.1f} us "
                             f"(band {loop.records['band'][-1]}, fine {loop.records['fine'][-1]})")


def retries(status):
    return (int(status) >> 8) & 0xF


async def bandwidth(loop, n, steps, length, stimulus, lsbs=1):
    """-3 dB bandwidth in Hz from steps of lsbs LSBs of N, away and back in turn.

    stimulus "target": TARGET steps down from n and back (16.0 is the top of
    its range). stimulus "dco": the same step in the DCO's own frequency, from
    a reference edge exactly. The logic slews every TARGET change in the 1 MHz
    gear, so only the DCO step sees the adaptive gear's bandwidth.
    """
    marks = []
    for k in range(steps):
        away = k % 2 == 0
        if stimulus == "target":
            loop.write(TARGET, n_to_word(n) - (lsbs if away else 0))
            sign = -1 if away else 1
        else:
            loop.dco.change(loop.edge_ps * 1e-12, offset=lsbs / (64 * n) if away else 0.0)
            sign = 1 if away else -1
        marks.append((len(loop.records["t"]), sign))
        await loop.cycles(length + 2)
    _, f = loop.frequency()
    h = impulse_response(f, marks, lsbs * loop.fit["ref_hz"] / 64, length,
                         disturbance=stimulus == "dco")
    return bandwidth_of(h, loop.fit["ref_hz"])
