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
  loop_pair.png       the loop bench's ten transistor cycles (run 2) against the
                      model started at the same code and TDC phase, from its
                      pair_c<n>_error_pct and pair_model_c<n>_error_pct figures,
                      three corners
  phase_noise.png     an estimate of L(f) at the 160 MHz output in adaptive mode,
                      by source, from the blocks bench's jitter figures at tt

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
import jitter  # noqa: E402
from blocks import KICKS  # noqa: E402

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

def loop_pair(spec, label, out):
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        f = figures(spec / "loop" / corner / "command.log")
        try:
            run = np.array([f[f"pair_c{n}_error_pct"] for n in range(1, cl.PAIR_CYCLES + 1)])
            model = np.array([f[f"pair_model_c{n}_error_pct"] for n in range(1, cl.PAIR_CYCLES + 1)])
            start, largest, rms = (f[k] for k in ("pair_start_error_pct", "pair_model_mismatch_pct",
                                                  "pair_model_mismatch_rms_pct"))
        except KeyError as missing:
            sys.exit(f"plots: loop at {corner} printed no {missing}: the run has no ten-cycle pair")
        k = np.arange(1, cl.PAIR_CYCLES + 1)
        ax.plot(k, run, "o-", color=COLOURS[corner], ms=4, lw=1.2, label=f"{corner}: transistors")
        ax.plot(k, model, "s--", color=COLOURS[corner], ms=4, lw=1, mfc="none", label=f"{corner}: model")
        bx.plot(k, 100 * (run - model) / abs(start), "o-", color=COLOURS[corner], ms=3, lw=1,
                label=f"{corner}: largest {largest:.3g} %, rms {rms:.3g} %")
    ax.axhline(0, color="0.3", lw=0.6)
    ax.set_ylabel("one-cycle frequency error, %")
    ax.set_title("Ten cycles on transistors (schematic, quad extracted) against the model,\n"
                 "1 MHz gear, started 0.5 % low (loop, run 2)", fontsize=9)
    ax.text(0.01, 0.97, label, transform=ax.transAxes, va="top", fontsize=7)
    ax.legend(fontsize=7, ncol=3, loc="lower right")
    ax.grid(alpha=0.3)
    bx.axhline(0, color="0.3", lw=0.6)
    bx.set_xlabel("reference cycle after the switch from manual mode")
    bx.set_ylabel("transistors - model,\n% of start offset")
    bx.set_xticks(np.arange(1, cl.PAIR_CYCLES + 1))
    bx.legend(fontsize=7)
    bx.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def loop_transfer(f, g):
    """T(z) = g z^-3 / (1 - z^-1 + g z^-3) of the reference-rate loop, at z = exp(j 2 pi f T_ref)."""
    z = np.exp(2j * np.pi * f * cl.T_REF)
    return g * z ** -3 / (1 - 1 / z + g * z ** -3)


def gain_for(bandwidth):
    """The loop gain g whose |T| falls to 1/sqrt(2) at BANDWIDTH."""
    low, high = 1e-4, 0.2
    for _ in range(60):
        g = np.sqrt(low * high)
        low, high = (g, high) if abs(loop_transfer(bandwidth, g)) < 2 ** -0.5 else (low, g)
    return np.sqrt(low * high)


def period_rms(f, s_x, t_out):
    """Period jitter of an output of period T_OUT from a two-sided time-deviation spectrum."""
    integrand = s_x * 4 * np.sin(np.pi * f * t_out) ** 2
    return np.sqrt(2 * np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(f)))


def noise_sources(f, fig):
    """Two-sided time-deviation spectra of the output, s^2/Hz, each scaled to its period jitter.

    Every source has the shape of its mechanism and the loop's transfer in
    adaptive mode: the ring's white frequency noise and the fine code's
    first-order delta-sigma dither are high-passed by 1 - T, the TDC's
    quantisation of the phase is low-passed by T, and the divider adds white
    phase noise of its own. The dither and the TDC's share change the code
    once a reference cycle, so the phase between edges is a straight line
    (sinc^4). The ring's flicker is the bench's bound and is not in the model.
    The bench takes that bound behind a first-order high pass at 100 kHz, so
    behind this loop's own transfer it reads a few % apart.
    """
    t_out = 4 / cl.F_TARGET
    g = gain_for(1e3 * fig["bw_adaptive_khz"])
    t = loop_transfer(f, g)
    inside = f < cl.F_REF / 2
    high_pass = np.where(inside, abs(1 - t) ** 2, 1.0)
    hold = np.sinc(f * cl.T_REF) ** 4
    f_ring = 1e6 * fig["jitter_f_mhz"]

    # Shapes, then the level of each from its period jitter
    shapes = {
        "ring": (1 / (2 * np.pi * f) ** 2 * high_pass, fig["model_period_jitter_random_estimate_ps"]),
        "dither": (hold * abs(1 - t) ** 2, fig["model_period_jitter_dither_ps"]),
        "tdc": (hold * abs(t) ** 2, fig["model_period_jitter_tdc_kp_ps"]),
        "divider": (np.where(f < 1 / (2 * t_out), 1.0, 0.0), fig["model_period_jitter_divider_ps"]),
    }
    spectra = {name: shape * (1e-12 * ps / period_rms(f, shape, t_out)) ** 2
               for name, (shape, ps) in shapes.items()}

    # Ring flicker: G of S_y = G / f, from the bench's bound over four DCO cycles
    unit = jitter.interval_variance(lambda x: 1 / x, 4 / f_ring, KICKS["f_loop"])
    gain = (1e-12 * fig["jitter_flicker_4_cycles_rms_ps"]) ** 2 / unit
    spectra["flicker"] = np.where(inside, abs(1 - t) ** 2, 1.0) * gain / (2 * f) / (2 * np.pi * f) ** 2

    # The TDC's step as white phase noise, for comparison with the model's share
    step = 1 / (8 * cl.F_TARGET)
    analytic = period_rms(f, hold * abs(t) ** 2 * step ** 2 / 12 * cl.T_REF, t_out)
    return spectra, {"g": g, "t_out": t_out, "tdc_analytic_ps": 1e12 * analytic}


def phase_noise(spec, label, out):
    fig = figures(spec / "blocks" / "tt" / "command.log")
    needed = ["bw_adaptive_khz", "jitter_f_mhz", "jitter_flicker_4_cycles_rms_ps", "period_jitter_ps",
              "model_period_jitter_model_ps", "model_period_jitter_random_estimate_ps",
              "model_period_jitter_dither_ps", "model_period_jitter_tdc_kp_ps",
              "model_period_jitter_divider_ps", "model_period_jitter_carry_ps", "model_carry_crossings"]
    missing = [name for name in needed if name not in fig or not np.isfinite(fig[name])]
    if missing:
        sys.exit(f"plots: blocks at tt printed no {', '.join(missing)}: the run has no jitter estimate")
    f = np.logspace(2, 11, 40001)
    spectra, loop = noise_sources(f, fig)
    t_out = loop["t_out"]
    to_dbc = (2 * np.pi * cl.F_TARGET / 4) ** 2
    parts = ["ring", "dither", "tdc", "divider"]
    total = sum(spectra[name] for name in parts)

    # Show offsets up to half the reference rate, where the sampled loop's transfer holds
    shown = (f >= 1e4) & (f <= cl.F_REF / 2)
    names = {"ring": "ring, white (.noise and impulse sensitivity)",
             "dither": "fine-code dither and integrator wander (model)",
             "tdc": "TDC quantisation through the loop (model)",
             "divider": "Johnson divider and output buffers (.noise, extracted)",
             "flicker": "ring flicker, bound (not in the model)"}
    colours = {"ring": "tab:blue", "dither": "tab:orange", "tdc": "tab:green", "divider": "tab:purple",
               "flicker": "tab:blue"}
    plot, ax = plt.subplots(figsize=(6.4, 5.6), dpi=100)
    for name in parts + ["flicker"]:
        ps = 1e12 * period_rms(f, spectra[name], t_out)
        ax.semilogx(f[shown], 10 * np.log10(to_dbc * spectra[name][shown]), color=colours[name],
                    lw=1, ls=":" if name == "flicker" else "-", label=f"{names[name]}: {ps:.3g} ps")
    ax.semilogx(f[shown], 10 * np.log10(to_dbc * total[shown]), color="k", lw=1.6,
                label=f"sum of the four: {1e12 * period_rms(f, total, t_out):.3g} ps "
                      f"(row period_jitter {fig['period_jitter_ps']:.3g} ps)")
    ax.axvline(1e3 * fig["bw_adaptive_khz"], color="0.5", lw=0.6, ls="--")
    ax.text(1e3 * fig["bw_adaptive_khz"] * 1.08, 0.04, f"loop {fig['bw_adaptive_khz']:.0f} kHz",
            transform=ax.get_xaxis_transform(), fontsize=7, color="0.4")
    ax.set_xlabel("offset from 160 MHz, Hz")
    ax.set_ylabel("L(f), dBc/Hz")
    ax.set_title("Phase noise of CLK_I at 160 MHz by source, adaptive mode, tt: an estimate", fontsize=9)
    ax.text(0.99, 0.98, "Estimate: ngspice has no periodic noise analysis\nand its devices are silent in "
            f"transient.\n{label}", transform=ax.transAxes, va="top", ha="right", fontsize=7)
    top = 10 * np.log10(to_dbc * max(total[shown].max(), spectra["flicker"][shown].max()))
    ax.set_ylim(top - 85, top + 12)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.14), frameon=False,
              title="each level set by the period jitter of its part in the blocks bench at tt "
                    f"(carry: {fig['model_period_jitter_carry_ps']:.3g} ps, not drawn)",
              title_fontsize=7)
    ax.grid(alpha=0.3, which="both")
    plot.tight_layout()
    plot.savefig(out)
    plt.close(plot)
    print(f"plots: phase noise at g = {loop['g']:.4f}; the TDC's step as white phase noise gives "
          f"{loop['tdc_analytic_ps']:.3g} ps against the model's {fig['model_period_jitter_tdc_kp_ps']:.3g} ps")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, label = Path(sys.argv[1]), sys.argv[2]
    dco_tuning(spec, label, HERE / "dco_tuning.png")
    lock_transient(spec, label, HERE / "lock_transient.png")
    loop_pair(spec, label, HERE / "loop_pair.png")
    phase_noise(spec, label, HERE / "phase_noise.png")


if __name__ == "__main__":
    main()
