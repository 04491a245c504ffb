"""Impulse sensitivity and noise of the quadrature divider"""
import re
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import jitter  # noqa: E402
import ringnoise  # noqa: E402
import spicerun as sr  # noqa: E402

DECKS = Path(__file__).resolve().parent / "blocks"
T_CLK0 = 0.6e-9         # first falling edge of the drive, so the first rise of clk


def quad_ports():
    """The quad's port list from the netlist, wired to this bench's nets."""
    netlist = Path(sr.env("NETLIST")).read_text(errors="replace")
    m = re.search(r"^\s*\.subckt\s+quad\s+([^\n]*(?:\n\+[^\n]*)*)", netlist, re.M | re.I)
    if not m:
        sr.fail("quad: no .subckt quad among the cells")
    ports = m.group(1).replace("\n+", " ").split()
    ports = [p for p in ports if "=" not in p]
    known = {"clk": "clk", "en": "en", "rst_n": "rst_n", "i": "i", "q": "q", "vdd": "vdd", "vss": "0"}
    if any(p.lower() not in known for p in ports) or not {"clk", "en", "i", "q"} <= {p.lower() for p in ports}:
        sr.fail(f"quad: ports {ports} are not the ones this bench drives")
    return " ".join(known[p.lower()] for p in ports) + " "


def raw_names(path):
    """Vector names in the header of an ngspice raw file."""
    names, inside = [], False
    with open(path, "rb") as handle:
        for line in handle:
            text = line.decode("latin-1").strip()
            if text.startswith("Variables:"):
                inside = True
                continue
            if text.startswith(("Binary:", "Values:")):
                break
            if inside and text:
                name = text.split()[1]
                m = re.fullmatch(r"v\((.+)\)", name)
                if m and "#" not in name:
                    names.append(m.group(1))
    if not names:
        sr.fail(f"{path}: no vectors in its header")
    return names


def deck(name, vdd, period, t_stop, kicks, output, steps):
    text = Template((DECKS / "quad_kicks.sp").read_text()).substitute(
        title=name, header=sr.env("HEADER"), netlist=sr.env("NETLIST"), vdd=f"{vdd:g}",
        t_clk=f"{T_CLK0:.4e}", half=f"{period / 2 - 30e-12:.4e}", period=f"{period:.6e}",
        ports=quad_ports(), kicks=kicks, tmax=f"{period / steps:.4e}", tstop=f"{t_stop:.6e}",
        output=output)
    sr.run(name, text, minutes=15)


def divider_jitter(vdd, period, settings):
    """Period jitter of CLK_I from the divider's, its buffers' and the tap's own white noise.

    A short run finds the nodes that switch between the clock edge that
    launches a rise of i and that rise, and the noise current into each at
    its crossing; those carrying at least SETTINGS["keep"] of the largest are
    kicked at SETTINGS["instants"] instants across their transition, one kick
    an output cycle, every third cycle left unkicked as the reference. The
    noise current into each kicked node at the kick's instant comes from
    .noise with the tap and every divider node held there. Two rises of i are
    independent, so the period variance is twice the edge variance.
    """
    cfg = settings
    began = time.time()
    out_period = 4 * period
    t_pre = T_CLK0 + cfg["warmup"] * out_period
    deck("quad_pre", vdd, period, t_pre + out_period, "* none in this run", "write quad_pre.raw", cfg["steps"])
    names = raw_names(Path(sr.env("DIR")) / "quad_pre.raw")
    nodes = ["clk"] + [n for n in names if re.fullmatch(r"xq\.[\w.]+", n)] + ["i"]
    vectors = [f"v({n})" for n in nodes]
    deck("quad_nodes", vdd, period, t_pre + out_period, "* none in this run",
         f"wrdata quad_nodes.dat {' '.join(vectors)}", cfg["steps"])
    t, volts = sr.read_wrdata(Path(sr.env("DIR")) / "quad_nodes.dat", len(vectors))
    try:
        i_rise = edges.crossings(t, volts[-1], vdd / 2, True)
        i_rise = i_rise[i_rise > t_pre - out_period]
        clk_rise = edges.crossings(t, volts[0], vdd / 2, True)
        launch = clk_rise[clk_rise < i_rise[0]][-1]
        switching = {}
        for n, v in zip(nodes, volts):
            c = np.concatenate([edges.crossings(t, v, vdd / 2, True), edges.crossings(t, v, vdd / 2, False)])
            c = c[(c > launch - 0.05e-9) & (c <= i_rise[0] + 1e-13)]
            if len(c):
                switching[n] = float(min(c))
    except (edges.EdgeError, IndexError) as err:
        sr.fail(f"quad: the launching clock edge and the rise of i were not found ({err})")
    if "i" not in switching or "clk" not in switching:
        sr.fail("quad: the rise of i was not found after its launching clock edge")

    held = {f"n{m}": n for m, n in enumerate(nodes)}
    held["drv"] = "drv"
    tag_of = {n: tag for tag, n in held.items()}

    def bias(at, trace_t, trace_v):
        point = {tag: float(np.interp(at, trace_t, trace_v[nodes.index(n)]))
                 for tag, n in held.items() if n != "drv"}
        point["drv"] = _drive(at, vdd, period)
        return point

    # screen the switching nodes by their noise at their own crossing
    order = sorted(switching, key=switching.get)
    spectra = ringnoise.held_noise("quad_screen", _noise_circuit(vdd), held,
                                   [bias(switching[n], t, volts) for n in order], [tag_of[n] for n in order],
                                   f_start=cfg["f_fit"][0], f_stop=cfg["f_fit"][1], per_decade=2)
    try:
        level = {n: jitter.fit_noise(*spec)[1] for n, spec in zip(order, spectra)}
    except jitter.JitterError as err:
        sr.fail(f"quad noise screen: {err}")
    kicked_nodes = [n for n in order if level[n] >= cfg["keep"] * max(level.values())]

    # kick each kept node across its transition, one kick an output cycle, every third cycle left alone
    kicks, cycle = [], 0
    for n in kicked_nodes:
        for u in np.linspace(-cfg["before"], cfg["after"], cfg["instants"]):
            cycle += 1 + (cycle % 3 == 2)
            kicks.append({"node": n, "cycle": cycle, "u": float(u), "q": cfg["charge"],
                          "t": launch + cycle * out_period + switching[n] - launch + u})
    t_stop = launch + (cycle + 1) * out_period + period
    by_node = {}
    for k in kicks:
        by_node.setdefault(k["node"], []).append(jitter.kick_pulse(k["t"], k["q"]))
    sources = "\n".join(f"Ik{m} 0 {n} {jitter.pwl_text(p)}" for m, (n, p) in enumerate(sorted(by_node.items())))
    deck("quad_kicks", vdd, period, t_stop, sources, f"wrdata quad_kicks.dat {' '.join(vectors)}", cfg["steps"])
    t, volts = sr.read_wrdata(Path(sr.env("DIR")) / "quad_kicks.dat", len(vectors))
    try:
        rises = edges.crossings(t, volts[-1], vdd / 2, True)
    except edges.EdgeError as err:
        sr.fail(f"quad: {err}")
    index = np.rint((rises - i_rise[0]) / out_period).astype(int)
    kicked = {k["cycle"] for k in kicks}
    ref = [(k, e) for k, e in zip(index, rises) if 1 <= k <= cycle and k not in kicked]
    if len(ref) < 4:
        sr.fail("quad: too few unkicked output cycles for the reference")
    slope, icept = np.polyfit([k for k, _ in ref], [e for _, e in ref], 1)
    scatter = float(np.std([e - (icept + slope * k) for k, e in ref]))
    edge_of = dict(zip(index, rises))
    for k in kicks:
        if k["cycle"] not in edge_of:
            sr.fail(f"quad: no rise of i in kicked output cycle {k['cycle']}")
        k["dt"] = edge_of[k["cycle"]] - (icept + slope * k["cycle"])

    # read the noise into each kicked node at its kick's instant
    spectra = ringnoise.held_noise("quad_noise", _noise_circuit(vdd), held,
                                   [bias(k["t"] - 6e-12, t, volts) for k in kicks],
                                   [tag_of[k["node"]] for k in kicks],
                                   f_start=cfg["f_fit"][0], f_stop=cfg["f_fit"][1], per_decade=2)

    # sum every node's integral of h^2 S / 2 across its transition
    variance, parts, ends = 0.0, {}, 0.0
    for n in kicked_nodes:
        mine = sorted((k["u"], k["dt"] / k["q"], spec) for k, spec in zip(kicks, spectra) if k["node"] == n)
        u = np.array([m[0] for m in mine])
        h = np.array([m[1] for m in mine])
        try:
            white = np.array([jitter.fit_noise(*m[2])[1] for m in mine])
        except jitter.JitterError as err:
            sr.fail(f"quad noise at {n}: {err}")
        integrand = h ** 2 * white / 2
        parts[n] = float(np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(u)))
        variance += parts[n]
        ends += (integrand[0] * (u[1] - u[0]) + integrand[-1] * (u[-1] - u[-2])) / 2
    print(f"  quad: {len(kicks)} kicks on {len(kicked_nodes)} of {len(switching)} switching nodes, "
          f"{time.time() - began:.0f} s", file=sys.stderr, flush=True)
    return {"period_rms_s": np.sqrt(2 * variance), "edge_rms_s": np.sqrt(variance), "scatter_s": scatter,
            "end_fraction": ends / variance, "nodes": kicked_nodes, "parts": parts, "kicks": kicks}


def _drive(at, vdd, period):
    """The PULSE drive's level at AT (high, falling at T_CLK0 + k period in 30 ps)."""
    x = (at - T_CLK0) % period
    if at < T_CLK0:
        return vdd
    if x < 30e-12:
        return vdd * (1 - x / 30e-12)
    if x < period / 2:
        return 0.0
    if x < period / 2 + 30e-12:
        return vdd * (x - period / 2) / 30e-12
    return vdd


def _noise_circuit(vdd):
    """The tap inverter, the divider and its loads, for .noise at held nodes."""
    lines = [f"Vdd vdd 0 {vdd:g}", f"Vddt vddt 0 {vdd:g}",
             "XTP clk drv vddt vddt sky130_fd_pr__pfet_01v8 w=1.04 l=0.15 ad=0.30 as=0.30 pd=2.66 ps=2.66 m=6",
             "XTN clk drv 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6",
             "Ctap clk 0 20.1f", f"Ven en_src 0 {vdd:g}", "Ren en_src en 2k", "Cen en 0 20f",
             f"Vrst rst_src 0 {vdd:g}", "Rrst rst_src rst_n 2k", "Crst rst_n 0 30f",
             f"Xq {quad_ports()}quad", "Cli i 0 0.5p", "Clq q 0 0.5p"]
    return "\n".join(lines)
