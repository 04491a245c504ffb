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
    await loop.cycles(MANUAL_CYCLES)
    progress(f"settle_run: manual at band {run['band']} fine {run['fine']}, then fallback")
    switch = len(loop.records["t"])
    loop.write(CTRL, FALLBACK)
    await loop.cycles(run["cycles"] + 1)

    # Cycles counted from the edge that takes the mode write
    _, f = loop.frequency()
    f = f[switch:switch + run["cycles"]]
    f_target = run["target"] * fit["ref_hz"]
    result = dict(settle_cycles=measure.settling_cycles(f, f_target),
                  start_error_pct=100 * (f[0] / f_target - 1),
                  final_error_pct=100 * (np.mean(f[-16:]) / f_target - 1),
                  quad_en=loop.records["quad_en"][switch:switch + run["cycles"]],
                  f_hz=f.tolist())
    result["settle_us"] = result["settle_cycles"] / fit["ref_hz"] * 1e6
    (out_dir() / "settle.json").write_text(json.dumps(result, indent=1) + "\n")
    progress(f"settle_run: settled to 0.5 % in {result['settle_cycles']:.2f} cycles")
