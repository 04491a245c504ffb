"""Provisional per-corner fits."""
import json
import pathlib

import numpy as np

from model.fit import BANDS, CARRY_CODES, FINE_BITS, FINE_MAX, check

OUT = pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases" / "fits"

SOURCE = ("provisional, written by model/provisional.py from the figures the project "
          "records: README results table (dco_tune, tdc_sweep), the comments of "
          "spice/dco.spice, and the supply probe and fine_skew figures of the design "
          "review (F18, second review case 5); to be replaced by the blocks bench's fits")

# tt band table: f(b, 0) through 198.7 MHz at band 0, 640 MHz at band 15 fine 474
# and about 926 MHz at band 31 (1083 MHz at fine 1023 less its 157 MHz span)
TT_F0 = (198.7e6, 576.5e6, 926.0e6)
TT_SPAN = (119e6, 157e6)                    # fine 1023 less fine 0, bands 0 and 31

# Corner scale against tt at band 0 and band 31 (dco_tune fmin and fmax). The
# supply sensitivity is the review's probe ratio (fine 0, lock code, fine 1023)
# times the inverter chain's own 90 mV change (9.4 % tt, 7.4 % ff_cold); the
# chain was not probed at ss_hot, so 10 % is taken there.
CORNERS = {
    "tt":      dict(vdd=1.8, temp=27, scale=(1.0, 1.0), settle_ps=473.0,
                    lock_code=[15, 474], dt_frac=(0.101, 0.114, 0.126)),
    "ss_hot":  dict(vdd=1.71, temp=125, scale=(143.9 / 198.7, 821.3 / 1083.0), settle_ps=622.0,
                    lock_code=[24, 477], dt_frac=(0.100, 0.104, 0.108)),
    "ff_cold": dict(vdd=1.89, temp=-40, scale=(268.1 / 198.7, 1429.0 / 1083.0), settle_ps=499.0,
                    lock_code=[8, 577], dt_frac=(0.097, 0.115, 0.127)),
}
BIT_BANDS = [0, 8, 15, 23, 31]
CARRY_PS_PER_PS = 0.126
SKEW_BOUND_PS = 20.0          # codereg's skew bound, standing in for its bench
JITTER = {"dco_period_rms_ps": 0.5, "divider_rms_ps": 0.5,
          "made_by": "provisional: the architecture's jitter budget shares (DCO random 1 ps "
                     "over four cycles, divider and buffer 0.5 ps), not a measurement"}


def band_table(scale):
    """f(b, 0) and f(b, 1023) for 32 bands: a quadratic in b through TT_F0, scaled per band."""
    b = np.arange(BANDS)
    coefficients = np.polyfit([0, 15, 31], TT_F0, 2)
    f0 = np.polyval(coefficients, b)
    span = TT_SPAN[0] + (TT_SPAN[1] - TT_SPAN[0]) * b / (BANDS - 1)
    factor = scale[0] + (scale[1] - scale[0]) * b / (BANDS - 1)
    return factor * f0, factor * (f0 + span)


def make(corner):
    spec = CORNERS[corner]
    f0, f1023 = band_table(spec["scale"])
    lsb = [(f1023[b] - f0[b]) / FINE_MAX for b in BIT_BANDS]
    bit_hz = [[float(x * (1 << k)) for k in range(FINE_BITS)] for x in lsb]
    carry_hz = [[float(x * c) for c in CARRY_CODES] for x in lsb]
    fit = {
        "corner": corner, "vdd": spec["vdd"], "temp": spec["temp"],
        "made_by": SOURCE,
        "f_fine0_hz": [float(x) for x in f0],
        "f_fine1023_hz": [float(x) for x in f1023],
        "bit_bands": BIT_BANDS,
        "bit_hz": bit_hz,
        "carry_codes": CARRY_CODES,
        "carry_hz": carry_hz,
        "supply_dv": -0.09,
        "supply_codes": [[0, 0], spec["lock_code"], [31, 1023]],
        "supply_dt_frac": list(spec["dt_frac"]),
        "ref_hz": 40e6,
        "tdc_settle_ps": spec["settle_ps"],
        "codereg_skew_ps": SKEW_BOUND_PS,
        "carry_ps_per_ps": CARRY_PS_PER_PS,
    }
    if corner == "tt":
        fit["jitter"] = dict(JITTER)
    return check(fit)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        path = OUT / f"{corner}.json"
        path.write_text(json.dumps(make(corner), indent=1) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
