"""fine_skew: the DCO's edge shift for a late fine bit 9 at the major carry"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import dcoruns  # noqa: E402
import spicerun as sr  # noqa: E402
from dcoruns import Segment  # noqa: E402


def main():
    began = time.time()
    corner = sr.corner()
    vdd = corner["vdd"]
    blocks.progress(f"fine_skew at {corner['name']}: {vdd} V, {corner['temp']} C")

    # find the band of the 640 MHz code
    table, _ = blocks.calibrate(corner)
    est = lambda b, f: dcoruns.interp_period(table, b, f)  # noqa: E731
    band, _ = blocks.nearest_code([1 / est(b, 0) for b in range(32)],
                                  [1 / est(b, 1023) for b in range(32)], blocks.F_TOP)

    # step 511 -> 512 -> 511 on time, then again with bit 9 late, in one run
    carry = [Segment(band, 511, vdd, 2, 3, est(band, 511), "carry"),
             Segment(band, 512, vdd, 2, 3, est(band, 512), "carry"),
             Segment(band, 511, vdd, 2, 3, est(band, 511), "carry"),
             Segment(band, 512, vdd, 2, 3, est(band, 512), "carry", late9=blocks.SKEW),
             Segment(band, 511, vdd, 2, 3, est(band, 511), "carry", late9=blocks.SKEW)]
    dcoruns.run("carry", carry, blocks.CARRY_STEPS_PER_CYCLE, blocks.RELTOL, trtol=blocks.TRTOL)

    # compare the shifts with and without the late bit
    up0, down0 = dcoruns.edge_shift(carry[0], carry[1]), dcoruns.edge_shift(carry[1], carry[2])
    up, down = dcoruns.edge_shift(carry[2], carry[3]), dcoruns.edge_shift(carry[3], carry[4])
    per_up, per_down = (up - up0) / blocks.SKEW, (down - down0) / blocks.SKEW
    sr.figure("shift_up_ps_per_ps", per_up, "{:.4f}")
    sr.figure("shift_down_ps_per_ps", per_down, "{:.4f}")
    sr.figure("shift_per_ps_skew", max(abs(per_up), abs(per_down)), "{:.4f}")
    sr.figure("glitch_up_ps", up0 * 1e12, "{:.3f}")
    sr.figure("glitch_down_ps", down0 * 1e12, "{:.3f}")
    sr.figure("band", band, "{:.0f}")
    sr.figure("f_mhz", 1e-6 / carry[1].period, "{:.2f}")
    sr.figure("run_time_s", time.time() - began, "{:.0f}")


if __name__ == "__main__":
    main()
