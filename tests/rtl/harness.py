"""Clock, reset, register port and a simple DCO and TDC for the logic's cocotb tests."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.phase import sample

T_REF_NS = 25
F_REF = 40e6

CTRL, TARGET, GUARD, MANUAL, GAIN_FAST, GAIN_SLOW, STATUS, CODE = range(8)
MANUAL_MODE, ADAPTIVE, FALLBACK = 0, 1, 2
SETTLE, HOLD, SEARCH, CAL_LOW, CAL_HIGH, ACQUIRE, LOCKED, MANUAL_STATE = range(8)


def n_q(n):
    """N in the 5.6 format of TARGET."""
    return round(n * 64)


class Plant:
    """A DCO whose frequency is f0 + band * band_hz + fine * lsb_hz, monotonic in both,
    sampled by an ideal TDC at each rising edge of ref_clk.

    The code register takes band_d and fine_d at the rising edge; the DCO runs that
    code over the next reference cycle; tdc_q carries the phase 0.5 ns after the edge.
    offset_hz shifts the whole curve (a supply step), and tdc_offset adds a phase step
    in DCO cycles to every later TDC word.
    """

    def __init__(self, dut, f0=280e6, band_hz=25e6, lsb_hz=0.18e6, phase=0.3):
        self.dut = dut
        self.f0, self.band_hz, self.lsb_hz = f0, band_hz, lsb_hz
        self.offset_hz = 0.0
        self.tdc_offset = 0.0
        self.phase = phase
        self.running = (16, 512)        # the code register after reset
        self.codes = []                 # code run in each reference cycle
        self.freqs = []                 # DCO frequency in each reference cycle
        self.quad_en = []               # quad_en seen at each edge
        self.states = []                # sequencer state at each edge
        self.edges = 0

    def frequency(self, band, fine):
        return self.f0 + band * self.band_hz + fine * self.lsb_hz + self.offset_hz

    def fine_for(self, band, f_hz):
        """The fine code (not rounded) that runs band at f_hz."""
        return (f_hz - self.offset_hz - self.f0 - band * self.band_hz) / self.lsb_hz

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ref_clk)
            await Timer(T_REF_NS / 2 - 1, "ns")
            captured = (int(dut.band_d.value), int(dut.fine_d.value))
            await RisingEdge(dut.ref_clk)
            f = self.frequency(*self.running)
            self.phase += f / F_REF
            self.codes.append(self.running)
            self.freqs.append(f)
            self.running = captured
            self.edges += 1
            await Timer(500, "ps")
            dut.tdc_q.value = sample(self.phase + self.tdc_offset)
            self.quad_en.append(int(dut.quad_en.value))
            self.states.append(int(dut.u_sequencer.state_q.value))


async def start(dut, plant=None, hold_cycles=3):
    """Start ref_clk, hold rst_n low for a few cycles, release it just after a falling
    edge and return on the rising edge where the synchroniser lets the logic go (the
    second), so a register write from here on is taken. Returns the plant, running."""
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.tdc_q.value = sample(0.3)
    cocotb.start_soon(Clock(dut.ref_clk, T_REF_NS, units="ns").start())
    if plant is not None:
        cocotb.start_soon(plant.run())
    for _ in range(hold_cycles):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    if plant is not None:
        plant.release_edge = plant.edges + 2
    await RisingEdge(dut.ref_clk)
    await RisingEdge(dut.ref_clk)
    return plant


async def write(dut, addr, value):
    """One register write, taken at the next rising edge."""
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = addr
    dut.reg_wdata.value = value & 0xFFFF
    dut.reg_we.value = 1
    await RisingEdge(dut.ref_clk)
    await Timer(1, "ns")
    dut.reg_we.value = 0


async def read(dut, addr):
    """A combinational read, sampled mid-cycle."""
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = addr
    await Timer(1, "ns")
    return int(dut.reg_rdata.value)


async def cycles(dut, n):
    for _ in range(n):
        await RisingEdge(dut.ref_clk)


def status_fields(word):
    return {
        "lock": word & 1, "lol": (word >> 1) & 1, "sat": (word >> 2) & 1,
        "clamp": (word >> 3) & 1, "cal_fail": (word >> 4) & 1, "gain_valid": (word >> 5) & 1,
        "target_clamped": (word >> 6) & 1, "quad_en": (word >> 7) & 1,
        "retries": (word >> 8) & 15, "state": (word >> 12) & 15,
    }


async def status(dut):
    return status_fields(await read(dut, STATUS))


async def wait_state(dut, state, limit):
    """Wait until the sequencer is in `state`; returns the cycles waited, or fails."""
    for n in range(limit):
        if int(dut.u_sequencer.state_q.value) == state:
            return n
        await RisingEdge(dut.ref_clk)
    raise AssertionError(f"state {state} not reached in {limit} cycles "
                         f"(now {int(dut.u_sequencer.state_q.value)})")


def mean_error(plant, target_hz, first, last):
    """Mean frequency error over reference cycles [first, last), as a fraction."""
    window = plant.freqs[first:last]
    return sum(window) / len(window) / target_hz - 1
