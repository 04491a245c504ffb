"""Convergence pair of the blocks fit"""
import json
import sys

# Resolution of each fitted figure: how far it may move when the time step is
# halved, set by what the model's rows need of it. Frequencies: 0.5 %, a fifth
# of the smallest band step, so the band the loop locks in is kept. Bit worths:
# 0.3 LSB or 2 % of the worth, whichever is larger; the gain calibration
# resolves 3 %, and 0.3 LSB moves the dither part of the period jitter (0.15 ps
# at tt) by under a third. Supply sensitivity: 0.002 of its 0.10-0.12. Carry
# term: 0.005 ps a ps of 0.13. TDC settling: 100 ps of the 12.5 ns it must fit
# in. Register skew: 2 ps, 0.3 ps of carry shift. Jitter parts: 5 % of the part.
F_REL = 0.005
BIT_LSB = 0.3
BIT_REL = 0.02
SUPPLY_ABS = 0.002
CARRY_ABS = 0.005
SETTLE_PS = 100.0
SKEW_PS = 2.0
JITTER_REL = 0.05


def moves(base, half):
    """[(name, value, value at half the step, move, resolution)] for every fitted figure."""
    rows = []
    for key in ("f_fine0_hz", "f_fine1023_hz"):
        for b, (x, y) in enumerate(zip(base[key], half[key])):
            rows.append((f"{key}[{b}]", x, y, abs(y - x), F_REL * abs(x)))
    for j, band in enumerate(base["bit_bands"]):
        lsb = (base["f_fine1023_hz"][band] - base["f_fine0_hz"][band]) / 1023
        for k, (x, y) in enumerate(zip(base["bit_hz"][j], half["bit_hz"][j])):
            rows.append((f"bit_hz[{band}][{k}]", x, y, abs(y - x), max(BIT_LSB * lsb, BIT_REL * abs(x))))
    if base["supply_codes"] != half["supply_codes"]:
        raise ValueError("the two fits measured the supply at different codes")
    for j, (x, y) in enumerate(zip(base["supply_dt_frac"], half["supply_dt_frac"])):
        rows.append((f"supply_dt_frac[{j}]", x, y, abs(y - x), SUPPLY_ABS))
    rows.append(("carry_ps_per_ps", base["carry_ps_per_ps"], half["carry_ps_per_ps"],
                 abs(half["carry_ps_per_ps"] - base["carry_ps_per_ps"]), CARRY_ABS))
    rows.append(("tdc_settle_ps", base["tdc_settle_ps"], half["tdc_settle_ps"],
                 abs(half["tdc_settle_ps"] - base["tdc_settle_ps"]), SETTLE_PS))
    rows.append(("codereg_skew_ps", base["codereg_skew_ps"], half["codereg_skew_ps"],
                 abs(half["codereg_skew_ps"] - base["codereg_skew_ps"]), SKEW_PS))
    if "jitter" in base or "jitter" in half:
        for key in ("dco_period_rms_ps", "divider_rms_ps"):
            x, y = base["jitter"][key], half["jitter"][key]
            rows.append((f"jitter.{key}", x, y, abs(y - x), JITTER_REL * abs(x)))
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: convergence.py FIT FIT_AT_HALF_STEP", file=sys.stderr)
        return 2
    with open(argv[1]) as a, open(argv[2]) as b:
        base, half = json.load(a), json.load(b)
    rows = moves(base, half)
    print(f"{'figure':28s} {'step':>14s} {'half step':>14s} {'move':>11s} {'resolution':>11s}")
    for name, x, y, move, res in rows:
        flag = "" if move < res else "  over"
        print(f"{name:28s} {x:14.6g} {y:14.6g} {move:11.3g} {res:11.3g}{flag}")
    over = [r for r in rows if r[3] >= r[4]]
    print(f"{len(rows) - len(over)} of {len(rows)} figures move less than their resolution")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
