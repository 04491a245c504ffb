"""supply_track: DCO period change for a 90 mV supply step against a logic chain."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcosim  # noqa: E402
import spicerun as sr  # noqa: E402

STEP_V = 0.090
TARGET_HZ = 640e6
MAP_BANDS = (0, 8, 16, 24, 31)
MAP_CYCLES = 1          # cycles a code while searching (0.3 % is enough to pick a code)
MAP_STEPS = 20
TRACK_CYCLES = 4        # cycles a code for the period change
TRACK_SETTLE = 3        # cycles after a code or supply step
WARMUP_CYCLES = 10      # the ring settles to 0.01 % in about 8 cycles after en
MAP_WARMUP_CYCLES = 5   # and to 0.1 % in about 4
CODE_TOLERANCE = 0.01   # the 640 MHz code is searched again beyond this
CHAIN_STAGES = 20
CHAIN_FANOUT = 4
CHAIN_PERIOD = 8e-9     # input period; each supply level holds three
CHAIN_TMAX = 10e-12    # against 5 ps the ratio moved by at most 0.0015 (tt, ss_hot, ff_cold)
STEPS = 50              # T/100 moved the ratio by 0.004 at tt
SC_HD = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def chain_change(vdd, tmax):
    """Fractional delay change of the 20-stage inv_1 chain at fanout 4 for -STEP_V."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / SC_HD).exists():
        sr.fail(f"the kit's standard-cell netlist {SC_HD} is not under PDK_ROOT ({pdk})")
    t_step = 3 * CHAIN_PERIOD
    t_end = 2 * t_step
    cell = "sky130_fd_sc_hd__inv_1"
    lines = [f"Vdd vdd 0 PWL(0 {vdd} {t_step:.4e} {vdd} {t_step + dcosim.SUPPLY_RAMP:.4e} "
             f"{vdd - STEP_V:.4f})"]
    edges = []
    for k in range(int(t_end / CHAIN_PERIOD) + 1):
        t0 = 1e-9 + k * CHAIN_PERIOD
        edges += [(t0, 0), (t0 + 50e-12, 1), (t0 + CHAIN_PERIOD / 2, 1), (t0 + CHAIN_PERIOD / 2 + 50e-12, 0)]
    # input swings rail to rail at either supply level
    lines.append("Vpat pat 0 PWL(0 0 " + " ".join(f"{t:.6e} {v}" for t, v in edges) + ")")
    lines.append("Bin in 0 V=v(vdd)*v(pat)")
    # two shaping stages, then the measured chain c0 -> c20; every stage at fanout 4
    nodes = ["in", "s1", "c0"] + [f"c{k}" for k in range(1, CHAIN_STAGES + 1)]
    for j, (a, y) in enumerate(zip(nodes[:-1], nodes[1:])):
        lines.append(f"Xs{j} {a} 0 0 vdd vdd {y} {cell}")
        for d in range(CHAIN_FANOUT - 1):
            lines.append(f"Xd{j}_{d} {y} 0 0 vdd vdd {y}_d{d} {cell}")
    last = nodes[-1]
    lines.append(f"Xs_last {last} 0 0 vdd vdd {last}_o {cell}")
    deck = sr.deck_head("supply_track: sky130_fd_sc_hd__inv_1 chain, fanout 4", [Path(pdk) / SC_HD])
    deck += "\n".join(lines) + "\n"
    deck += "\n".join([".options method=trap reltol=1e-4", ".control", "set num_threads=1",
                       "save v(c0) v(c20)", f"tran {tmax:.3e} {t_end:.4e} 0 {tmax:.3e}",
                       "wrdata chain.dat v(c0) v(c20)", ".endc"]) + "\n"
    sr.run("chain", deck, minutes=5)
    t, (c0, c20) = sr.read_wrdata(Path(sr.env("DIR")) / "chain.dat", 2)

    def delay(level, t0, t1):
        out = []
        for rising in (True, False):
            x_in = sr.crossings(t, c0, level, rising)
            x_out = sr.crossings(t, c20, level, rising)
            for x in x_in[(x_in > t0) & (x_in < t1)]:
                later = x_out[x_out > x]
                if len(later) == 0 or later[0] - x > CHAIN_PERIOD / 2:
                    sr.fail("chain: an input edge reached the chain's end late or never")
                out.append(later[0] - x)
        if len(out) < 4:
            sr.fail(f"chain: {len(out)} edges between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns")
        return float(np.mean(out))

    d_high = delay(vdd / 2, 2e-9, t_step - CHAIN_PERIOD / 2)
    d_low = delay((vdd - STEP_V) / 2, t_step + 2e-9, t_end - CHAIN_PERIOD / 2)
    return (d_low - d_high) / d_high, d_high


def search(vdd, target, steps):
    """Band and fine code nearest TARGET with the fine code nearest mid-range."""
    sweeps = []
    for tag, bands in (("map_low", MAP_BANDS[:2]), ("map_high", MAP_BANDS[2:])):
        codes = [(b, fine) for b in bands for fine in (0, 1023)]
        warmup = max(4e-9, MAP_WARMUP_CYCLES / dcosim.guess(codes[0]))
        sweeps.append((tag, dcosim.plan(codes, dcosim.guess, 1.5, MAP_CYCLES, 0.8e-9, first_extra_ns=warmup),
                       MAP_CYCLES, round(steps * MAP_STEPS / STEPS)))
    dcosim.run_sweeps("map", sweeps, vdd)
    f = {s["code"]: s["f"] for _, segs, *_ in sweeps for s in segs}
    bands = np.arange(32)
    f0 = np.interp(bands, MAP_BANDS, [f[(b, 0)] for b in MAP_BANDS])
    f1 = np.interp(bands, MAP_BANDS, [f[(b, 1023)] for b in MAP_BANDS])
    cands = [(abs(fine - 512), b, fine) for b in bands if f0[b] <= target <= f1[b]
             for fine in [int(round((target - f0[b]) / (f1[b] - f0[b]) * 1023))]]
    if not cands:
        sr.fail(f"no band reaches {target / 1e6:.0f} MHz at this corner "
                f"({f0[0] / 1e6:.0f} to {f1[-1] / 1e6:.0f} MHz)")
    _, band, fine = min(cands)
    return int(band), fine, (f0[band], f1[band])


def track(tag, codes, vdd, estimate, steps):
    """Each code at vdd and then vdd - STEP_V; returns {code: (f_high, f_low, dT/T)}."""
    seq = [c for c in codes for _ in (0, 1)]
    levels = [vdd if j % 2 == 0 else vdd - STEP_V for j in range(len(seq))]
    warmup = max(5e-9, WARMUP_CYCLES / estimate(seq[0]))
    segs = dcosim.plan(seq, estimate, TRACK_SETTLE, TRACK_CYCLES, 1e-9,
                       vdd_of=lambda j: levels[j], first_extra_ns=warmup)
    dcosim.run(tag, segs, TRACK_CYCLES, vdd, steps_per_cycle=steps)
    out = {}
    for hi, lo in zip(segs[0::2], segs[1::2]):
        out[hi["code"]] = (hi["f"], lo["f"], hi["f"] / lo["f"] - 1.0)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target-mhz", type=float, default=TARGET_HZ / 1e6,
                        help="track at the code of this frequency (the row is at 640 MHz)")
    parser.add_argument("--steps", type=int, default=STEPS,
                        help="time steps a cycle of the DCO (convergence checks)")
    args = parser.parse_args()
    started = time.time()
    vdd = sr.corner()["vdd"]
    target = args.target_mhz * 1e6

    # chain
    print(f"supply_track: chain at {vdd} V and {vdd - STEP_V:.3f} V", file=sys.stderr)
    chain, chain_delay = chain_change(vdd, CHAIN_TMAX * STEPS / args.steps)

    # search the code
    print("supply_track: searching the code", file=sys.stderr)
    band, fine, (f0, f1) = search(vdd, target, args.steps)

    def estimate(code, v=None):
        f = f0 + (f1 - f0) * code[1] / 1023
        return f * (0.85 if v is not None and v < vdd else 1.0)

    # track at the code, fine 0 and fine 1023 of its band
    print(f"supply_track: band {band} fine {fine} at both supplies", file=sys.stderr)
    codes = [(band, fine), (band, 0), (band, 1023)]
    res = track("track", codes, vdd, estimate, args.steps)
    f_at = res[(band, fine)][0]
    if abs(f_at / target - 1) > CODE_TOLERANCE:
        fa, fb = res[(band, 0)][0], res[(band, 1023)][0]
        fine = int(np.clip(round(fine + (target - f_at) / (fb - fa) * 1023), 0, 1023))
        print(f"supply_track: {f_at / 1e6:.2f} MHz, again at fine {fine}", file=sys.stderr)
        res.update(track("track2", [(band, fine)], vdd, estimate, args.steps))
        f_at = res[(band, fine)][0]

    sr.figure("ratio", res[(band, fine)][2] / chain)
    sr.figure("ratio_fine0", res[(band, 0)][2] / chain)
    sr.figure("ratio_fine1023", res[(band, 1023)][2] / chain)
    sr.figure("dco_dt_pct", res[(band, fine)][2] * 100)
    sr.figure("dco_dt_pct_fine0", res[(band, 0)][2] * 100)
    sr.figure("dco_dt_pct_fine1023", res[(band, 1023)][2] * 100)
    sr.figure("chain_dt_pct", chain * 100)
    sr.figure("chain_delay_ps", chain_delay * 1e12)
    sr.figure("band", band, "{:.0f}")
    sr.figure("fine", fine, "{:.0f}")
    sr.figure("f_mhz", f_at / 1e6)
    sr.figure("run_time_s", time.time() - started, "{:.0f}")


if __name__ == "__main__":
    main()
