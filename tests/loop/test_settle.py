"""The closed-loop run of the loop bench, in the model."""
import json
import os

import cocotb
import numpy as np

from harness import (CTRL, FALLBACK, GAIN_FAST, GAIN_SLOW, GUARD, MANUAL, MANUAL_CODE, TARGET,
                     Loop, fit_from_env, n_to_word, out_dir, progress)
from model import measure

MANUAL_CYCLES = 16


@cocotb.test()
async def settle_run(dut):
    """Manual at the start code with the outputs running, then fallback with gb = 0
    in the 1 MHz gear for the given number of reference cycles."""
    fit = fit_from_env()
    run = json.loads(os.environ["TROUGHTRACK_SETTLE"])
    loop = Loop(dut, fit, seed=run.get("seed", 1))
    await loop.start(mode=MANUAL)
    loop.write(MANUAL_CODE, run["band"] << 10 | run["fine"])
    loop.write(TARGET, n_to_word(run["target"]))
    loop.write(GUARD, 0)
    loop.write(GAIN_FAST, run["gain_fast"])
    if run.get("gain_slow") is not None:
        loop.write(GAIN_SLOW, run["gain_slow"])
    await loop.cycles(MANUAL_CYCLES - 1)
    if run.get("phase") is not None:
        place_phase(loop, run["phase"])
    await loop.cycles(1)
    progress(f"settle_run: manual at band {run['band']} fine {run['fine']}, then fallback")
    switch = len(loop.records["t"])
    loop.write(CTRL, FALLBACK)
    await loop.cycles(run["cycles"] + 1)

    # Cycles counted from the edge that takes the mode write
    _, f = loop.frequency()
    f = f[switch:switch + run["cycles"]]
    f_target = run["target"] * fit["ref_hz"]
    try:
        settle_cycles = measure.settling_cycles(f, f_target)
    except measure.MeasureError:
        settle_cycles = None
    result = dict(settle_cycles=settle_cycles,
                  start_error_pct=100 * (f[0] / f_target - 1),
                  final_error_pct=100 * (np.mean(f[-16:]) / f_target - 1),
                  start_phase=8 * loop.records["phase"][switch - 1] % 1.0,
                  quad_en=loop.records["quad_en"][switch:switch + run["cycles"]],
                  f_hz=f.tolist())
    result["settle_us"] = None if settle_cycles is None else settle_cycles / fit["ref_hz"] * 1e6
    (out_dir() / "settle.json").write_text(json.dumps(result, indent=1) + "\n")
    if settle_cycles is None:
        progress("settle_run: not within 0.5 % at the end of the run")
    else:
        progress(f"settle_run: settled to 0.5 % in {settle_cycles:.2f} cycles")


def place_phase(loop, fraction):
    """Delay the DCO so that its phase at the next reference edge is FRACTION of an eighth
    past a TDC step; the code must hold until that edge."""
    dco = loop.dco
    _, band, fine, offset = dco.segments[-1]
    period = dco.period(band, fine, dco.supply(dco.edges[-1]), offset)
    t_next = loop.edge_ps * 1e-12
    eighths = 8 * (dco.count + len(dco.edges) - 1 + (t_next - dco.edges[-1]) / period)
    dco.shift((eighths - fraction) % 1.0 * period / 8)
