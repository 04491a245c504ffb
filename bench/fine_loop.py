"""fine_loop: the 640 MHz band's fine code on transistors, and the loop around its model

Transistors: the DCO alone. A coarse calibration finds the band that holds
640 MHz nearest mid-range, and one run at T/50 measures that band's fine code
at 0, every single bit, every carry code 2^k - 1 and 1023. Model: the loop,
the RTL in cocotb around the edge-by-edge DCO drawn from those codes, in
manual mode at the 640 MHz code, then in fallback with gb = 0, where leaving
manual mode calibrates the gain around that code and the loop locks in the
1 MHz gear. Its bandwidth is read from TARGET steps of 4 LSBs of N, as the
blocks bench's bw_fallback is read.
"""
import json
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import dcoruns  # noqa: E402
import spicerun as sr  # noqa: E402
from dcoruns import Segment  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import dco  # noqa: E402
from model.cases import run_cocotb  # noqa: E402
from model.fit import BANDS, CARRY_CODES, FINE_BITS, FINE_MAX, FitError, load  # noqa: E402

CASE = "row_bw_manual_exit"
# The single bits first, then the carry codes: a step 2^k - 1 -> 2^k switches k + 1 bits at
# once and ran 1 ps off in the cycle after it (511 -> 512 at tt), though its code step is 1
CODES = [0] + [1 << k for k in range(FINE_BITS)] + CARRY_CODES + [FINE_MAX]
COUNT_SMALL = 3         # cycles measured at codes below 32, where a step is a few LSB
COUNT_LARGE = 2
SLOWEST = 1.1           # a broken bank may run any code as slow as fine 0: windows hold that, and a tenth more
F_TOP = 640e6           # the code of the 640 MHz DCO (160 MHz out)
CALIBRATION_BANDS = [0, 8, 15, 23, 31]
CAL_STEPS = 10
CAL_RELTOL = 3e-3

# Fields the bench does not measure, their stand-ins, and what each does to the case
NOT_MEASURED = (
    "supply sensitivity not measured, 0 at one code: the case holds the supply at vdd, "
    "so the model multiplies it by 0; "
    "TDC settling not measured, 500 ps stands in: the logic captures tdc_q on the falling "
    "edge of ref_clk, 12.5 ns after the sample, so any settling inside the first half "
    "cycle gives the same words; "
    "code register skew and the DCO's carry shift not measured, both 0: they act only where "
    "the code crosses 511/512, which the case counts over its steps and prints "
    "(carry_crossings); "
    "code register delay not measured, the model's default of 150 ps stands in: a new code "
    "then acts 150 ps into its reference cycle, 133 ps (0.5 % of the cycle) sooner than "
    "a register delay of 283 ps (tests/cases/fits/tt.json at commit 027d9ae)")


def calibrate(corner):
    """Period at fine 0 and 1023 of the bit bands, T/10, sizing the later runs only.

    Two runs, the upper and the lower bit bands, each at the step of its own
    fastest code, since the range spans 5:1.
    """
    name = corner["name"]
    table, seconds = {}, 0.0
    for j, group in enumerate((CALIBRATION_BANDS[:1:-1], CALIBRATION_BANDS[1::-1])):
        codes = [(b, f) for b in group for f in (1023, 0)]
        slow = [dcoruns.SPREAD / dcoruns.prior_hz(b, f, name) for b, f in codes]
        segments = [Segment(b, f, corner["vdd"], 0, 1, t, "band") for (b, f), t in zip(codes, slow)]
        # drop the cycles a step needs to settle
        for previous, segment in zip(segments[:-1], segments[1:]):
            segment.settle = dcoruns.settle_after(previous, segment)
        fastest = max(dcoruns.prior_hz(b, f, name) for b, f in codes) * dcoruns.SPREAD
        seconds += dcoruns.run(f"calibrate{j}", segments, CAL_STEPS, CAL_RELTOL, tmax=1 / fastest / CAL_STEPS)
        for s in segments:
            if 1 / s.period > fastest:
                sr.fail(f"the DCO runs above {fastest / 1e6:.0f} MHz at band {s.band}, "
                        "faster than the start-up prior allows")
            table[(s.band, s.fine)] = s.period
    return table, seconds


def measure_band(corner):
    """The band that holds 640 MHz nearest mid-range, and its fine code: {code: Hz}."""
    vdd = corner["vdd"]
    table, _ = calibrate(corner)
    est = lambda b, f: dcoruns.interp_period(table, b, f)  # noqa: E731
    band, _ = blocks.nearest_code([1 / est(b, 0) for b in range(BANDS)],
                                  [1 / est(b, FINE_MAX) for b in range(BANDS)], F_TOP)

    # measure every code of the band in one run
    slowest = SLOWEST * est(band, 0)
    segments = [Segment(band, code, vdd, 0, COUNT_SMALL if code < 32 else COUNT_LARGE,
                        est(band, code), "fine", period_max=slowest) for code in CODES]
    for previous, segment in zip(segments[:-1], segments[1:]):
        segment.settle = dcoruns.settle_after(previous, segment)
    dcoruns.run("fine", segments, blocks.STEPS_PER_CYCLE, blocks.RELTOL, trtol=blocks.TRTOL)
    with open(Path(sr.env("DIR")) / "fine_segments.txt", "w") as out:
        out.write("band fine settle count f_hz scatter_ps last_dropped_pct\n")
        for s in segments:
            out.write(f"{s.band} {s.fine} {s.settle} {s.count} {1 / s.period:.6e} {s.scatter * 1e12:.4f} "
                      f"{s.last_dropped * 100:.4f}\n")
    return band, {s.fine: 1 / s.period for s in segments}, max(s.scatter for s in segments)


def write_fit(path, corner, band, f_of):
    """A fit of one band, from its measured codes; the other bands stay null."""
    f0, f1023 = f_of[0], f_of[FINE_MAX]
    if not f0 <= F_TOP <= f1023:
        sr.fail(f"band {band} runs {f0 / 1e6:.2f} to {f1023 / 1e6:.2f} MHz at T/50, "
                f"which does not hold {F_TOP / 1e6:.0f} MHz")
    record = {
        "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"],
        "made_by": f"bench/fine_loop.py at {corner['name']}, {time.strftime('%Y-%m-%d')}: "
                   f"band {band} alone, measured at T/50; " + NOT_MEASURED,
        "f_fine0_hz": [f0 if b == band else None for b in range(BANDS)],
        "f_fine1023_hz": [f1023 if b == band else None for b in range(BANDS)],
        "bit_bands": [band],
        "bit_hz": [[f_of[1 << k] - f0 for k in range(FINE_BITS)]],
        "carry_codes": CARRY_CODES,
        "carry_hz": [[f_of[c] - f0 for c in CARRY_CODES]],
        "supply_dv": blocks.SUPPLY_DV, "supply_codes": [[band, 512]], "supply_dt_frac": [0.0],
        "ref_hz": blocks.REF_HZ, "tdc_settle_ps": 500.0,
        "codereg_skew_ps": 0.0, "carry_ps_per_ps": 0.0,
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
    try:
        return load(path)
    except FitError as err:
        sr.fail(f"the fit of band {band}: {err}")


def run_case(fit_path, corner):
    """The logic around the model from manual mode; returns the case's figures."""
    if shutil.which("cocotb-config") is None:
        sr.fail("cocotb-config is not on PATH: run the bench through make (make sim BENCH=fine_loop), "
                "which puts build/venv first")
    out = Path(sr.env("DIR")) / "model"
    try:
        outcome = run_cocotb("test_rows", [CASE], fit_path, corner["name"], out / "case",
                             build=out / "sim_build")
    except RuntimeError as err:
        sr.fail(str(err))
    path = out / "case" / f"{CASE}.json"
    if not outcome[CASE] or not path.exists():
        sr.fail(f"{CASE} failed; see {out / 'case' / 'cocotb.log'}")
    return json.loads(path.read_text())


def main():
    began = time.time()
    corner = sr.corner()
    blocks.progress(f"fine_loop at {corner['name']}: {corner['vdd']} V, {corner['temp']} C")
    band, f_of, scatter = measure_band(corner)
    fit_path = Path(sr.env("DIR")) / "fit.json"
    fit = write_fit(fit_path, corner, band, f_of)
    spice_s = time.time() - began
    blocks.progress(f"  fit of band {band} written to {fit_path}")

    # print the measured band before the model runs
    lsb = (f_of[FINE_MAX] - f_of[0]) / FINE_MAX
    steps = np.diff(dco.fine_offsets(fit, band)) / lsb
    sr.figure("band", band, "{:.0f}")
    sr.figure("f_fine0_mhz", f_of[0] / 1e6)
    sr.figure("f_fine1023_mhz", f_of[FINE_MAX] / 1e6)
    sr.figure("lsb_khz", lsb / 1e3)
    sr.figure("worst_step_lsb", steps.min(), "{:.3f}")
    sr.figure("worst_step_code", int(np.argmin(steps)), "{:.0f}")
    sr.figure("scatter_max_ps", scatter * 1e12, "{:.4f}")
    _, code = dco.code_for(fit, F_TOP)
    sr.figure("manual_error_pct", 100 * (dco.frequency(fit, band, code) / F_TOP - 1), "{:.4f}")

    case = run_case(fit_path, corner)
    sr.figure("bw_khz", case["bw_khz"])
    sr.figure("gain_word", case["gain_word"], "{:.0f}")
    sr.figure("cal_fail", case["cal_fail"], "{:.0f}")
    sr.figure("manual_fine", case["manual_fine"], "{:.0f}")
    sr.figure("lock_fine", case["lock_fine"], "{:.0f}")
    sr.figure("lock_gain_khz", case["lock_gain_khz"])
    sr.figure("carry_crossings", case["carry_crossings"], "{:.0f}")
    sr.figure("spice_time_s", spice_s, "{:.0f}")
    sr.figure("run_time_s", time.time() - began, "{:.0f}")


if __name__ == "__main__":
    main()
