"""Settling of the closed-loop run in the model."""
import argparse
import json
import os
import pathlib
import sys
import tempfile

from model.cases import run_cocotb
from model.dco import code_for
from model.fit import FitError, load

CYCLES = 48


def start_code(fit, target, offset=-0.02):
    """The code whose frequency lies offset from target (2 % below by default)."""
    return code_for(fit, (1 + offset) * target * fit["ref_hz"])


def settle(fit_path, target, gain_fast, band=None, fine=None, gain_slow=None, cycles=CYCLES,
           out=None, seed=1, phase=None):
    """Run manual -> fallback (gb = 0, 1 MHz gear) for cycles reference cycles.

    Returns the settling time in reference cycles and us (last crossing of
    +-0.5 %, interpolated between cycles; None when the run ends outside it)
    and the frequency of each cycle. gain_fast and gain_slow are GAIN_FAST and
    GAIN_SLOW register words. phase, if given, places the DCO so that the
    edge before the switch samples it that fraction of an eighth past a TDC
    step.
    """
    fit_path = pathlib.Path(fit_path).resolve()
    fit = load(fit_path)
    if band is None or fine is None:
        band, fine = start_code(fit, target)
    run = dict(band=band, fine=fine, target=target, gain_fast=gain_fast, gain_slow=gain_slow,
               cycles=cycles, seed=seed, phase=phase)
    out = pathlib.Path(out or tempfile.mkdtemp(prefix="settle_")).resolve()
    os.environ["TROUGHTRACK_SETTLE"] = json.dumps(run)
    outcome = run_cocotb("test_settle", ["settle_run"], fit_path, fit["corner"], out / "run")
    if not outcome["settle_run"]:
        raise RuntimeError(f"the settling run failed; see {out / 'run' / 'cocotb.log'}")
    result = json.loads((out / "run" / "settle.json").read_text())
    result.update(band=band, fine=fine, corner=fit["corner"])
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit", required=True)
    parser.add_argument("--target", type=float, default=16.0)
    parser.add_argument("--gain-fast", type=lambda x: int(x, 0), required=True,
                        help="GAIN_FAST register word (Ki and Kp of the 1 MHz gear)")
    parser.add_argument("--gain-slow", type=lambda x: int(x, 0))
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--out")
    options = parser.parse_args()
    try:
        result = settle(options.fit, options.target, options.gain_fast, options.band, options.fine,
                        options.gain_slow, options.cycles, options.out)
    except (FitError, RuntimeError, OSError, ValueError) as error:
        print(f"model.settle: {error}", file=sys.stderr)
        return 1
    if result["settle_cycles"] is None:
        print("model.settle: not within 0.5 % at the end of the run", file=sys.stderr)
        return 1
    print(f"settle_cycles = {result['settle_cycles']:.3f}")
    print(f"settle_us = {result['settle_us']:.4f}")
    print(f"start_error_pct = {result['start_error_pct']:.3f}")
    print(f"final_error_pct = {result['final_error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
