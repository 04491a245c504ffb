"""Start-up sequence against a simple monotonic DCO: settle, band search,
calibration, acquisition, lock and the shift of gear; watchdog and manual mode."""
import cocotb
from cocotb.triggers import RisingEdge

from harness import (ACQUIRE, CAL_HIGH, CAL_LOW, F_REF, LOCKED, SEARCH, SETTLE, TARGET,
                     Plant, cycles, mean_error, n_q, start, status, wait_state, write)


@cocotb.test()
async def cold_start_n16(dut):
    """Reset values: adaptive at N = 16.0. Locks within 4 us of reset release."""
    plant = await start(dut, Plant(dut))
    await wait_state(dut, LOCKED, 400)
    dut._log.info("locked after %d edges; codes %s", plant.edges, plant.codes[-1])
    st = await status(dut)
    dut._log.info("%s", st)
    await cycles(dut, 64)
    err = mean_error(plant, 16 * F_REF, len(plant.freqs) - 32, len(plant.freqs))
    dut._log.info("error %.4f %%", 100 * err)
