"""Draw the datasheet's plots from one sign-off run: the generator of doc/plots/*.png.

    python3 doc/plots/plots.py RUN_SPEC_FOLDER LABEL

RUN_SPEC_FOLDER is the `spec` folder of a `signoff run` (`make test` keeps a copy
in build/results/spec), which holds each bench's run folder a corner;
LABEL names that run on every plot (for example "CI run, commit abc1234,
2026-12-20"). Nothing is simulated here: the plots are drawn from what the
benches wrote.

  dco_tuning.png      every band's frequency at fine 0 and fine 1023
                      (the blocks bench's fmhz_b<band>_f0/f1023 figures), three corners
  lock_transient.png  the loop bench's settling run (run 1: RTL and behavioural
                      blocks fitted at the corner): the DCO's frequency error in
                      each reference cycle from the switch to the 1 MHz gear, and
                      the fine code the logic held, three corners

The PNG files are generated: do not edit them; run this script again.
"""
import re
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "bench"))
sys.path.insert(0, str(HERE.parent.parent / "bench" / "loop"))
import closedloop as cl  # noqa: E402

CORNERS = {"tt": 1.8, "ss_hot": 1.71, "ff_cold": 1.89}
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing: the run did not make this bench's figures")
    return {k: float(v) for k, v in FIGURE.findall(path.read_text())}


def dco_tuning(spec, label, out):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        f = figures(spec / "blocks" / corner / "command.log")
        bands = np.arange(32)
        try:
            lo = np.array([f[f"fmhz_b{b}_f0"] for b in bands])
            hi = np.array([f[f"fmhz_b{b}_f1023"] for b in bands])
        except KeyError as missing:
            sys.exit(f"plots: blocks at {corner} printed no {missing}")
        ax.fill_between(bands, lo, hi, color=COLOURS[corner], alpha=0.25, lw=0)
        ax.plot(bands, lo, color=COLOURS[corner], lw=1, label=f"{corner}: fine 0 and 1023")
        ax.plot(bands, hi, color=COLOURS[corner], lw=1)
    ax.axhspan(320, 640, color="0.85", zorder=0, label="specified range 320-640 MHz")
    ax.set_xlabel("band")
    ax.set_ylabel("DCO frequency, MHz")
    ax.set_title("DCO tuning (blocks, schematic)", fontsize=10)
    ax.text(0.01, 0.98, label, transform=ax.transAxes, va="top", fontsize=7)
    ax.legend(fontsize=7, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def settling_record(folder, vdd):
    """The loop bench's settling run (run 1), read through the bench's own reader."""
    work = Path(tempfile.mkdtemp(prefix="plots_"))
    for name in ("loop_wave.txt", "loop_edges.txt"):
        (work / name).symlink_to((folder / f"settling_{name}").resolve())
    rec = cl.run_record(work, vdd)
    return rec, cl.cycle_figures(rec, cl.LOOP_CYCLES)


def lock_transient(spec, label, out):
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for corner, vdd in CORNERS.items():
        folder = spec / "loop" / corner
        rec, r = settling_record(folder, vdd)
        err = 100 * (r["f"] / cl.F_TARGET - 1)
        k = np.arange(1, len(err) + 1)
        ax.plot(k, err, ".-", color=COLOURS[corner], ms=3, lw=1,
                label=f"{corner}: last 16 cycles {r['freq_error_pct']:+.4f} %")
        log = rec["log"]
        t = log["time_ps"] * 1e-12
        t_switch = rec["ref"][rec["switch"]]
        m = t >= t_switch - 1e-9
        bx.step((t[m] - t_switch) / cl.T_REF, log["fine"][m], where="post",
                color=COLOURS[corner], lw=1, label=f"{corner}, band {int(log['band'][-1])}")
    for y in (-0.5, 0.5):
        ax.axhline(y, color="0.5", lw=0.6, ls=":")
    ax.axhline(0, color="0.3", lw=0.6)
    ax.set_ylabel("one-cycle frequency error, %")
    ax.set_title("Closed loop, 1 MHz gear, RTL and behavioural blocks fitted at each corner (loop, run 1)", fontsize=9)
    ax.text(0.01, 0.04, label, transform=ax.transAxes, fontsize=7)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    bx.set_xlabel("reference cycles after the switch from manual mode")
    bx.set_ylabel("fine code")
    bx.legend(fontsize=7)
    bx.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, label = Path(sys.argv[1]), sys.argv[2]
    dco_tuning(spec, label, HERE / "dco_tuning.png")
    lock_transient(spec, label, HERE / "lock_transient.png")


if __name__ == "__main__":
    main()
