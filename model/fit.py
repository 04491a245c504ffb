"""Per-corner fit of the DCO, TDC and code register."""
import copy
import json
import math

BANDS = 32
FINE_BITS = 10
FINE_MAX = (1 << FINE_BITS) - 1
CARRY_CODES = [(1 << k) - 1 for k in range(2, FINE_BITS)]     # 3, 7, ... 511

# Fields a fit must carry, with their checks
NUMBER_FIELDS = ("vdd", "temp", "supply_dv", "ref_hz", "tdc_settle_ps",
                 "codereg_skew_ps", "carry_ps_per_ps")
JITTER_FIELDS = ("dco_period_rms_ps", "divider_rms_ps")

# Optional fields and their values when absent. The code register's
# clock-to-output delay has no bench yet, so a typical flop delay stands in.
OPTIONAL = {"codereg_delay_ps": 150.0}


class FitError(ValueError):
    pass


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def number_list(fit, name, length):
    values = fit.get(name)
    if not isinstance(values, list) or len(values) != length or not all(map(is_number, values)):
        raise FitError(f"{name}: expected {length} numbers")
    return values


def number_rows(fit, name, rows, length):
    table = fit.get(name)
    if not isinstance(table, list) or len(table) != rows:
        raise FitError(f"{name}: expected one row for each of bit_bands")
    for row in table:
        if not isinstance(row, list) or len(row) != length or not all(map(is_number, row)):
            raise FitError(f"{name}: expected rows of {length} numbers")
    return table


def measured_bands(fit):
    """The bands whose fine 0 and 1023 the fit holds (a null entry is a band not measured)."""
    return [b for b in range(BANDS) if fit["f_fine0_hz"][b] is not None]


def check(fit):
    """Raise FitError naming the first missing or malformed field; return the fit."""
    if not isinstance(fit, dict):
        raise FitError("a fit is a JSON object")

    # Identity
    for name in ("corner", "made_by"):
        if not isinstance(fit.get(name), str) or not fit[name]:
            raise FitError(f"{name}: expected a non-empty string")
    for name in NUMBER_FIELDS:
        if not is_number(fit.get(name)):
            raise FitError(f"{name}: expected a number")
    for name, default in OPTIONAL.items():
        if name in fit and not is_number(fit[name]):
            raise FitError(f"{name}: expected a number")

    # Band table: a fit may hold a run of bands only, the others null
    low, high = fit.get("f_fine0_hz"), fit.get("f_fine1023_hz")
    for name, values in (("f_fine0_hz", low), ("f_fine1023_hz", high)):
        if (not isinstance(values, list) or len(values) != BANDS
                or not all(v is None or is_number(v) for v in values)):
            raise FitError(f"{name}: expected {BANDS} numbers, null where a band is not measured")
    if [v is None for v in low] != [v is None for v in high]:
        raise FitError("f_fine0_hz and f_fine1023_hz must leave the same bands null")
    bands = measured_bands(fit)
    if not bands or bands != list(range(bands[0], bands[-1] + 1)):
        raise FitError("f_fine0_hz: the measured bands must be one unbroken run")
    if min(low[b] for b in bands) <= 0 or any(high[b] <= low[b] for b in bands):
        raise FitError("f_fine1023_hz must lie above f_fine0_hz, both positive")

    # Fine bit worths and carry offsets, at the bit bands
    bit_bands = fit.get("bit_bands")
    if (not isinstance(bit_bands, list) or not bit_bands
            or not all(isinstance(b, int) and not isinstance(b, bool) for b in bit_bands)
            or bit_bands != sorted(set(bit_bands))
            or bit_bands[0] != bands[0] or bit_bands[-1] != bands[-1]):
        raise FitError(f"bit_bands: expected ascending band numbers from {bands[0]} to {bands[-1]}")
    number_rows(fit, "bit_hz", len(bit_bands), FINE_BITS)
    if fit.get("carry_codes") != CARRY_CODES:
        raise FitError(f"carry_codes: expected {CARRY_CODES}")
    number_rows(fit, "carry_hz", len(bit_bands), len(CARRY_CODES))

    # Supply sensitivity
    codes = fit.get("supply_codes")
    if (not isinstance(codes, list) or not codes
            or not all(isinstance(c, list) and len(c) == 2 and all(isinstance(x, int) for x in c)
                       and c[0] in bands and 0 <= c[1] <= FINE_MAX for c in codes)):
        raise FitError("supply_codes: expected [band, fine] pairs in measured bands")
    number_list(fit, "supply_dt_frac", len(codes))
    if fit["supply_dv"] == 0:
        raise FitError("supply_dv: must not be zero")

    # Timing
    if fit["ref_hz"] <= 0:
        raise FitError("ref_hz: must be positive")
    if not 0 <= fit["tdc_settle_ps"] < 0.5e12 / fit["ref_hz"]:
        raise FitError("tdc_settle_ps: must settle inside the first half of a reference cycle")
    if fit["codereg_skew_ps"] < 0:
        raise FitError("codereg_skew_ps: must not be negative")

    # Jitter, at tt only
    if "jitter" in fit:
        jitter = fit["jitter"]
        if not isinstance(jitter, dict) or not isinstance(jitter.get("made_by"), str):
            raise FitError("jitter: expected an object with made_by")
        for name in JITTER_FIELDS:
            if not is_number(jitter.get(name)) or jitter[name] < 0:
                raise FitError(f"jitter.{name}: expected a non-negative number")
    return fit


def load(path):
    """Read a fit from a JSON file and check it."""
    try:
        with open(path) as handle:
            fit = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: {error}") from error
    fit = check(fit)
    for name, default in OPTIONAL.items():
        fit.setdefault(name, default)
    return fit


def with_gain(fit, factor):
    """The same corner with every fine offset scaled by factor (DCO gain K)."""
    scaled = copy.deepcopy(fit)
    for name in ("bit_hz", "carry_hz"):
        scaled[name] = [[factor * w for w in row] for row in fit[name]]
    scaled["f_fine1023_hz"] = [None if l is None else l + factor * (h - l)
                               for l, h in zip(fit["f_fine0_hz"], fit["f_fine1023_hz"])]
    scaled["made_by"] = f"{fit['made_by']}; fine worths scaled by {factor}"
    return check(scaled)
