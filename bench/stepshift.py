"""Blocks figures at two DCO steps"""
import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convergence  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")

# The DCO's rows, the fit's own figures and the model's rows, in that order
ROWS = ["fmin_mhz", "fmax_mhz", "overlap_pct", "fine_step_pct", "start_failures", "fine_negative_steps",
        "fine_dnl_lsb", "floor_codes_below"]
FIT = ["band_640", "fine_640", "f_640_mhz", "fine_lsb_mhz_640", "f_b31_f0_mhz", "f_b0_f1023_mhz", "lsb_khz_top",
       "carry_ps_per_ps"]
MODEL = ["lock_time_us", "period_jitter_ps", "bw_adaptive_khz", "bw_fallback_khz", "release_overshoot_pct",
         "droop_recovery_us", "model_bw_fallback_one_lsb_khz"]
# A figure printed at one corner only
ONLY_AT = {"period_jitter_ps": "tt"}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class Missing(Exception):
    pass


def figures(run):
    """{name: value} of every figure in RUN's command.log."""
    log = Path(run) / "command.log"
    if not log.exists():
        raise Missing(f"{log} is missing")
    text = log.read_text(errors="replace")
    if "bench failed" in text:
        raise Missing(f"{log}: the bench failed")
    return {name: float(value) for name, value in FIGURE.findall(text)}


def pick(found, names, run, corner):
    out = {}
    for name in names:
        if ONLY_AT.get(name, corner) != corner:
            continue
        if name not in found:
            raise Missing(f"{run}: no figure {name}")
        out[name] = found[name]
    return out


def spread(base, fine, pattern):
    """(least, largest) shift of the figures whose names match PATTERN, and how many there were."""
    names = sorted(n for n in base if re.fullmatch(pattern, n))
    if not names:
        raise Missing(f"no figure matches {pattern}")
    lacking = [n for n in names if n not in fine]
    if lacking:
        raise Missing(f"{lacking[0]} is in one run only")
    shifts = [fine[n] - base[n] for n in names]
    return min(shifts), max(shifts), len(names)


def band_spread(base, fine):
    """(least, largest) shift of the band table's frequencies in %, and how many."""
    names = sorted(n for n in base if re.fullmatch(r"fmhz_b\d+_f(0|1023)", n))
    if not names:
        raise Missing("no band frequencies (fmhz_b*)")
    lacking = [n for n in names if n not in fine]
    if lacking:
        raise Missing(f"{lacking[0]} is in one run only")
    shifts = [(fine[n] / base[n] - 1) * 100 for n in names]
    return min(shifts), max(shifts), len(names)


def compare(base_run, fine_run, corner):
    """Lines of the comparison at one corner; raises Missing when either run lacks a figure."""
    base, fine = figures(base_run), figures(fine_run)
    lines = [f"== {corner}: {base_run} against {fine_run}",
             f"{'figure':32s} {'coarse':>12s} {'fine':>12s} {'shift':>11s} {'shift %':>9s}"]
    for group in (ROWS, FIT, MODEL, ["run_time_s"]):
        a, b = pick(base, group, base_run, corner), pick(fine, group, fine_run, corner)
        for name in a:
            x, y = a[name], b[name]
            rel = f"{(y / x - 1) * 100:9.3f}" if x else f"{'':9s}"
            lines.append(f"{name:32s} {x:12.6g} {y:12.6g} {y - x:11.4g} {rel}")

    low, high, count = spread(base, fine, r"fine_step_lsb_b\d+_\d+")
    lines.append(f"fine steps (LSB), {count}: shift {low:+.3f} to {high:+.3f}")
    low, high, count = spread(base, fine, r"fine_bit_lsb_b\d+_\d")
    lines.append(f"bit worths (LSB), {count}: shift {low:+.3f} to {high:+.3f}")
    low, high, count = band_spread(base, fine)
    lines.append(f"band frequencies, {count}: shift {low:+.3f} to {high:+.3f} %")

    # the fit against the convergence pair's resolutions
    paths = [Path(base_run) / "fit.json", Path(fine_run) / "fit.json"]
    for path in paths:
        if not path.exists():
            raise Missing(f"{path} is missing")
    base_fit, fine_fit = (json.loads(p.read_text()) for p in paths)

    # the supply codes follow the band table, so the two steps may pick neighbours
    if base_fit["supply_codes"] != fine_fit["supply_codes"]:
        lines.append(f"fit: supply steps at {base_fit['supply_codes']} against {fine_fit['supply_codes']}, "
                     "compared in order")
        fine_fit = dict(fine_fit, supply_codes=base_fit["supply_codes"])
    moves = convergence.moves(base_fit, fine_fit)
    over = [m for m in moves if m[3] >= m[4]]
    lines.append(f"fit: {len(moves) - len(over)} of {len(moves)} figures move less than their resolution")
    for name, x, y, move, resolution in over:
        lines.append(f"  {name:28s} {x:14.6g} {y:14.6g} move {move:.3g} (resolution {resolution:.3g})")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coarse", type=Path, help="blocks run folders at CI's step, one a corner (spec/blocks/CORNER)")
    parser.add_argument("fine", type=Path, help="folder of make dco-fine's runs (dco_fine_CORNER/spec/blocks/CORNER)")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)

    status = 0
    for corner in args.corners:
        print(f"stepshift: {corner}", file=sys.stderr, flush=True)
        base = args.coarse / corner
        fine = args.fine / f"dco_fine_{corner}" / "spec" / "blocks" / corner
        try:
            print("\n".join(compare(base, fine, corner)), flush=True)
        except Missing as err:
            print(f"stepshift: {corner}: {err}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
