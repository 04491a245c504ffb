"""fine_skew: the DCO's edge shift when fine bit 9 arrives late at the major carry.

Command bench on `dco` (signoff entry `fine_skew`; no row yet: the second
review's case 5, docs/sequencer.md "Fine-code skew at the major carry"). The
fine code steps 511 -> 512 (bits 0-8 fall, bit 9 rises) and 512 -> 511 at
band BAND, with bit 9 SKEWS_PS later than the other bits. For SKEW_PS of
skew, the ring runs at fine 0 (up) or 1023 (down) for that long, and every
later edge moves by the shift printed, against the run with no skew. One
ngspice run a case, each with the same start, so the shifts are differences
of the same simulated edges (time step 5 ps, reltol 1e-4).

Prints, name = value:
  shift_up_<s>ps_ps, shift_down_<s>ps_ps   mean shift of the ph0 rises from
                                           5 ns after the step to the end
  shift_per_ps_skew                        shift / skew at the largest skew,
                                           up and down averaged in magnitude
  f_mhz                                    the ring's frequency at fine 511
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402

BAND = 15               # the band of the 640 MHz code at tt (dco_tune, loop)
SKEWS_PS = (20, 100)    # 20 ps: the rule's limit for the retiming flops
T_STEP = 15e-9          # the code steps here
T_END = 30e-9
EDGE = 50e-12           # code edges
TMAX = 5e-12
TAP_LOAD = "5.1f"       # a sampler plus prediv's input or its dummy (as loop's DCO deck)
PORTS = (["en"] + [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(10)]
         + [f"ph{k}" for k in range(8)])


def source(name, v0, v1, t, vdd):
    if v0 == v1:
        return f"V{name} {name} 0 {v0 * vdd}"
    return f"V{name} {name} 0 PWL(0 {v0 * vdd} {t:.6e} {v0 * vdd} {t + EDGE:.6e} {v1 * vdd})"


def case(name, c0, c1, skew, vdd):
    lines = [sr.deck_head(f"fine_skew {name}: fine {c0} -> {c1}, bit 9 {skew} ps late"),
             f"Vdd vdd 0 {vdd}", "Xdco " + " ".join(PORTS) + " vdd 0 dco"]
    lines += [f"Cph{k} ph{k} 0 {TAP_LOAD}" for k in range(8)]
    lines += [source(f"band{k}", (BAND >> k) & 1, (BAND >> k) & 1, 0, vdd) for k in range(5)]
    lines += [source(f"fine{k}", (c0 >> k) & 1, (c1 >> k) & 1,
                     T_STEP + (skew * 1e-12 if k == 9 else 0.0), vdd) for k in range(10)]
    lines += [f"Ven en 0 PWL(0 0 0.2n 0 0.25n {vdd})",
              ".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
              ".control", "set num_threads=1", f"tran {TMAX:.3e} {T_END:.3e} 0 {TMAX:.3e}",
              f"wrdata {name}.dat v(ph0)", ".endc"]
    sr.run(name, "\n".join(lines) + "\n", minutes=10)
    t, (ph0,) = sr.read_wrdata(Path(sr.env("DIR")) / f"{name}.dat", 1)
    return sr.crossings(t, ph0, vdd / 2, rising=True)


def main():
    vdd = sr.corner()["vdd"]
    per_ps, f_mhz = [], None
    for d, (c0, c1) in (("up", (511, 512)), ("down", (512, 511))):
        ref = case(f"{d}_0", c0, c1, 0, vdd)
        if d == "up":
            before = ref[(ref > 5e-9) & (ref < T_STEP)]
            if len(before) < 3:
                sr.fail("the ring did not run before the step")
            f_mhz = (len(before) - 1) / (before[-1] - before[0]) / 1e6
        for skew in SKEWS_PS:
            r = case(f"{d}_{skew}", c0, c1, skew, vdd)
            n = min(len(r), len(ref))
            if n < 10 or np.max(np.abs(r[:n][ref[:n] < T_STEP] - ref[:n][ref[:n] < T_STEP])) > 1e-13:
                sr.fail(f"{d}_{skew}: the runs differ before the step")
            after = ref[:n] > T_STEP + 5e-9
            if not after.any():
                sr.fail(f"{d}_{skew}: no edges after the step")
            shift = float(np.mean(r[:n][after] - ref[:n][after]))
            sr.figure(f"shift_{d}_{skew}ps_ps", shift * 1e12, "{:.3f}")
            if skew == max(SKEWS_PS):
                per_ps.append(abs(shift) / (skew * 1e-12))
    sr.figure("shift_per_ps_skew", float(np.mean(per_ps)), "{:.4f}")
    sr.figure("f_mhz", f_mhz, "{:.1f}")


if __name__ == "__main__":
    main()
