"""Unit cells the DCO and logic blocks build from, at tt, ss_hot, ff_cold.

Cells (all devices single-finger, drain/source diffusion 0.29 um a side):
  inv_u   unit inverter: NMOS 0.42/0.15, PMOS wp/0.15, wp found at tt for
          equal tpLH and tpHL at FO4 (balance()).
  tri_u   unit tristate inverter: data devices at the output, enable devices
          at the rails, NMOS 0.42/0.15 both, PMOS wp/0.15 both.
  fine_L  fine-bank unit (architecture code map, R6): short data device at the
          output, ungated long-channel current device below it (NMOS 0.42/L,
          gate at VDD; PMOS wp/L, gate at VSS), minimum enable switch
          0.42/0.15 at each rail; L = 1, 2, 4, 8 um.
  sky130_fd_sc_hd__inv_1  the kit's cell, its own netlist (no diffusion areas).

Delay against fan-out (chain()): a square wave drives four like stages in a
row, each node loaded by N copies of the cell's input (the next stage and N-1
dummies with open outputs); stage 3 is measured, so its input edge comes from
a like stage at the same fan-out. tp = (tpLH + tpHL)/2 at VDD/2.
Input capacitance by charge: a 0 V source in series with the measured stage's
input; C = integral of its current over one half period (DC removed) / VDD,
mean of the rising and falling edges.

Writes tables/unit_cells.csv, tables/cell_delay.csv, tables/cell_load.csv,
tables/fine_unit.csv.
"""
import numpy as np

import ngrun
from ngrun import diffusion as dif

WN = 0.42            # um, minimum NMOS width of the kit
LMIN = 0.15          # um
FANOUTS = [1, 2, 3, 4, 6, 8]
FINE_L = [1, 2, 4, 8]
WINDOWS = (0.78e-9, 2.9e-9)   # s, charge windows: a half period at 640 MHz, and near-settled
PERIOD = 6e-9        # s, square-wave period of the delay chains (slowest FO8 at ss_hot ~ 0.3 ns)


def subckts(wp):
    """Unit cells as subcircuits; ports in out vdd vss (en enb)."""
    fine = []
    for l in FINE_L:
        fine.append(f"""
.subckt fine_{l} in out en enb vdd vss
XMN1 out in n1 vss sky130_fd_pr__nfet_01v8 w={WN} l={LMIN} {dif(WN)}
XMN2 n1 vdd n2 vss sky130_fd_pr__nfet_01v8 w={WN} l={l} {dif(WN)}
XMN3 n2 en vss vss sky130_fd_pr__nfet_01v8 w={WN} l={LMIN} {dif(WN)}
XMP1 out in p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l={LMIN} {dif(wp)}
XMP2 p1 vss p2 vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} {dif(wp)}
XMP3 p2 enb vdd vdd sky130_fd_pr__pfet_01v8 w={WN} l={LMIN} {dif(WN)}
.ends""")
    return f"""
.subckt inv_u in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={WN} l={LMIN} {dif(WN)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={LMIN} {dif(wp)}
.ends
.subckt tri_u in out en enb vdd vss
XMN1 out in n1 vss sky130_fd_pr__nfet_01v8 w={WN} l={LMIN} {dif(WN)}
XMN2 n1 en vss vss sky130_fd_pr__nfet_01v8 w={WN} l={LMIN} {dif(WN)}
XMP1 out in p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l={LMIN} {dif(wp)}
XMP2 p1 enb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={LMIN} {dif(wp)}
.ends
.subckt kinv in out vdd vss
X0 in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
.ends
""" + "".join(fine) + "\n"


def inst(cell, name, a, y):
    """One instance of a cell between nodes a -> y, enabled."""
    if cell in ("inv_u", "kinv"):
        return f"X{name} {a} {y} vdd 0 {cell}"
    return f"X{name} {a} {y} vdd 0 vdd 0 {cell}"


def chain_netlist(cell, tag, fo):
    """Four like stages at fan-out fo; stage 3 measured, its input via an ammeter."""
    lines = []
    nodes = [f"{tag}n0", f"{tag}n1", f"{tag}n2", f"{tag}n3", f"{tag}n4"]
    for s in range(4):
        a, y = nodes[s], nodes[s + 1]
        if s == 2:
            lines.append(f"Vam{tag} {a} {tag}m 0")
            a = f"{tag}m"
        lines.append(inst(cell, f"{tag}s{s}", a, y))
        for d in range(fo - 1):          # the other fo-1 loads on this stage's output
            lines.append(inst(cell, f"{tag}d{s}_{d}", y, f"{tag}o{s}_{d}"))
    return lines, nodes


def measure_chain(res, tag, vdd, nodes):
    t = ngrun.col(res, "w.txt", "time")
    vin = ngrun.col(res, "w.txt", f"v({nodes[2]})")
    vout = ngrun.col(res, "w.txt", f"v({nodes[3]})")
    iam = ngrun.col(res, "w.txt", f"i(vam{tag})")
    half = vdd / 2
    # skip the first period (start-up of the chain)
    rin = ngrun.crossings(t, vin, half, True)
    fin = ngrun.crossings(t, vin, half, False)
    rin, fin = rin[rin > PERIOD], fin[fin > PERIOD]
    fout = ngrun.crossings(t, vout, half, False)
    rout = ngrun.crossings(t, vout, half, True)
    if len(rin) < 1 or len(fin) < 1:
        raise RuntimeError(f"chain {tag}: no input edges")
    t_hl = [fout[fout > x][0] - x for x in rin if np.any(fout > x)]
    t_lh = [rout[rout > x][0] - x for x in fin if np.any(rout > x)]
    if not t_hl or not t_lh:
        raise RuntimeError(f"chain {tag}: output did not switch")
    tphl, tplh = float(np.mean(t_hl)), float(np.mean(t_lh))
    # charge into the measured input over the half period after each edge
    q = []
    for x in list(rin) + list(fin):
        w = (t >= x - 0.25 * PERIOD) & (t <= x + 0.25 * PERIOD)
        if w.sum() < 5:
            continue
        q.append(abs(np.trapezoid(iam[w], t[w])))   # no DC subtraction: trap rings on the end sample
    if not q:
        raise RuntimeError(f"chain {tag}: no charge window")
    cin = float(np.mean(q)) / vdd
    return tplh, tphl, cin


def chains(cell, corner, fanouts, wp, name):
    """One deck: a chain per fan-out, sharing the square-wave source."""
    _, vdd, _ = ngrun.CORNERS[corner]
    sc = cell == "kinv"
    lines = [ngrun.header(f"{cell} delay against fan-out", corner, sc_hd=sc),
             subckts(wp),
             "Vdd vdd 0 {vdd}",
             f"Vin in 0 pulse(0 {{vdd}} 1n 60p 60p {PERIOD / 2 - 60e-12:.4g} {PERIOD:.4g})"]
    saves = []
    allnodes = {}
    for fo in fanouts:
        tag = f"f{fo}"
        l, nodes = chain_netlist(cell, tag, fo)
        l = [x.replace(f" {nodes[0]} ", " in ", 1) if x.startswith(f"X{tag}s0") else x for x in l]
        nodes[0] = "in"
        lines += l
        allnodes[fo] = nodes
        saves += [f"v({nodes[2]})", f"v({nodes[3]})", f"i(vam{tag})"]
    tstop = 1e-9 + 3 * PERIOD
    lines += [".control", ngrun.WRSET, f"save {' '.join(saves)}",
              f"tran 1p {tstop:.4g} 0 2p",
              "wrdata w.txt " + " ".join(saves), ".endc", ".end"]
    res = ngrun.run(name, "\n".join(lines) + "\n", ["w.txt"])
    out = {}
    for fo in fanouts:
        out[fo] = measure_chain(res, f"f{fo}", vdd, allnodes[fo])
    return out


def balance():
    """PMOS width of inv_u for equal rise and fall at FO4, tt: one deck per
    candidate width would be slow, so candidates run as parallel chains."""
    cands = np.round(np.arange(0.60, 1.61, 0.10), 2)
    _, vdd, _ = ngrun.CORNERS["tt"]
    lines = [ngrun.header("inv_u PMOS width for equal rise and fall, FO4", "tt"),
             "Vdd vdd 0 {vdd}",
             f"Vin in 0 pulse(0 {{vdd}} 1n 60p 60p {PERIOD / 2 - 60e-12:.4g} {PERIOD:.4g})"]
    saves, nodes_of = [], {}
    for k, wp in enumerate(cands):
        lines.append(f".subckt inv_{k} in out vdd vss\n"
                     f"XMN out in vss vss sky130_fd_pr__nfet_01v8 w={WN} l={LMIN} {dif(WN)}\n"
                     f"XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={LMIN} {dif(wp)}\n.ends")
        tag = f"c{k}"
        l, nodes = chain_netlist("inv_u", tag, 4)
        l = [x.replace(" inv_u", f" inv_{k}") for x in l]
        l = [x.replace(f" {nodes[0]} ", " in ", 1) if x.startswith(f"X{tag}s0") else x for x in l]
        nodes[0] = "in"
        lines += l
        nodes_of[k] = nodes
        saves += [f"v({nodes[2]})", f"v({nodes[3]})", f"i(vam{tag})"]
    lines += [".control", ngrun.WRSET, f"save {' '.join(saves)}",
              f"tran 1p {1e-9 + 3 * PERIOD:.4g} 0 2p",
              "wrdata w.txt " + " ".join(saves), ".endc", ".end"]
    res = ngrun.run("balance_tt", "\n".join(lines) + "\n", ["w.txt"])
    skew = []
    for k in range(len(cands)):
        tplh, tphl, _ = measure_chain(res, f"c{k}", vdd, nodes_of[k])
        skew.append(tplh - tphl)
    skew = np.array(skew)
    s = np.where(np.diff(np.sign(skew)) != 0)[0]
    if len(s) == 0:
        raise RuntimeError(f"balance: no equal-edge width in {cands}: skew {skew}")
    k = s[0]
    wp = cands[k] - skew[k] * (cands[k + 1] - cands[k]) / (skew[k + 1] - skew[k])
    return float(np.round(wp / 0.01) * 0.01)     # to the 10 nm grid


def delay_job(job):
    cell, corner, wp = job
    return cell, corner, chains(cell, corner, FANOUTS, wp, f"delay_{cell}_{corner}")


def load_job(job):
    """Terminal capacitances by charge, each terminal ramped with the other at
    a rail (mean over both rails): inv_u, tri_u enabled and disabled, fine units
    (input enabled, output disabled)."""
    corner, wp = job
    _, vdd, _ = ngrun.CORNERS[corner]
    lines = [ngrun.header("unit cell terminal capacitance by charge", corner),
             subckts(wp), "Vdd vdd 0 {vdd}",
             f"Vr r 0 pulse(0 {{vdd}} 1n 100p 100p {PERIOD / 2 - 100e-12:.4g} {PERIOD:.4g})"]
    cases = []   # (cell, state, terminal, source tag)
    cells = [("inv_u", "on"), ("tri_u", "on"), ("tri_u", "off")] + \
            [(f"fine_{l}", "on") for l in FINE_L] + [(f"fine_{l}", "off") for l in FINE_L]
    k = 0
    for cell, state in cells:
        for term in ("in", "out"):
            if term == "out" and state == "on" and cell != "inv_u":
                continue         # an enabled driver's output is not a passive load
            if term == "out" and cell == "inv_u":
                continue
            for rail in ("0", "vdd"):
                tag = f"k{k}"
                k += 1
                a, y = (f"{tag}x", rail) if term == "in" else (rail, f"{tag}x")
                en, enb = ("vdd", "0") if state == "on" else ("0", "vdd")
                lines.append(f"V{tag} r {tag}x 0")
                if cell == "inv_u":
                    lines.append(f"X{tag} {a} {tag}y vdd 0 inv_u")   # output open
                elif term == "in" and state == "on":
                    lines.append(f"X{tag} {a} {tag}y {en} {enb} vdd 0 {cell}")  # output open, switches
                else:
                    lines.append(f"X{tag} {a} {y} {en} {enb} vdd 0 {cell}")    # other terminal at a rail
                cases.append((cell, state, term, tag))
    saves = [f"i(v{c[3]})" for c in cases] + ["v(r)"]
    lines += [".control", ngrun.WRSET, f"save {' '.join(saves)}",
              f"tran 1p {1e-9 + 2 * PERIOD:.4g} 0 5p",
              "wrdata w.txt " + " ".join(saves), ".endc", ".end"]
    res = ngrun.run(f"load_{corner}", "\n".join(lines) + "\n", ["w.txt"])
    t = ngrun.col(res, "w.txt", "time")
    vr = ngrun.col(res, "w.txt", "v(r)")
    edges = list(ngrun.crossings(t, vr, vdd / 2, True)) + list(ngrun.crossings(t, vr, vdd / 2, False))
    out = {}
    for cell, state, term, tag in cases:
        i = ngrun.col(res, "w.txt", f"i(v{tag})")
        for win in WINDOWS:
            q = []
            for x in edges:
                w = (t >= x - 0.1e-9) & (t <= x + win)
                q.append(abs(np.trapezoid(i[w], t[w])))
            out.setdefault((cell, state, term, win), []).append(np.mean(q) / vdd)
    return corner, {k: float(np.mean(v)) for k, v in out.items()}


def weight_job(job):
    """Drive currents at the switching point: output held at VDD/2, input at a
    rail, enabled. Pull-down with input at VDD, pull-up with input at 0."""
    corner, wp = job
    _, vdd, _ = ngrun.CORNERS[corner]
    lines = [ngrun.header("unit drive current at the switching point", corner),
             subckts(wp), "Vdd vdd 0 {vdd}", "Vmid mid 0 {vdd/2}", "Vdum dum 0 0"]
    cells = ["tri_u", "inv_u"] + [f"fine_{l}" for l in FINE_L]
    probes = []
    for c in cells:
        for side, vin in (("n", "vdd"), ("p", "0")):
            tag = f"{c}_{side}"
            lines.append(f"V{tag} mid o{tag} 0")
            if c == "inv_u":
                lines.append(f"X{tag} {vin} o{tag} vdd 0 inv_u")
            else:
                lines.append(f"X{tag} {vin} o{tag} vdd 0 vdd 0 {c}")
            probes.append((c, side, f"i(v{tag})"))
    lines += [".control", ngrun.WRSET, "dc Vdum 0 0 1",
              "wrdata i.txt " + " ".join(p[2] for p in probes), ".endc", ".end"]
    res = ngrun.run(f"weight_{corner}", "\n".join(lines) + "\n", ["i.txt"])
    cur = {(c, s): abs(float(ngrun.col(res, "i.txt", v)[0])) for c, s, v in probes}
    return corner, cur


def main():
    wp = balance()
    ratio = wp / WN
    print(f"inv_u PMOS width for equal tpLH/tpHL at FO4, tt: wp = {wp:.2f} um (P/N = {ratio:.2f})")
    ngrun.write_table("unit_cells.csv", "cells.py",
                      ["cell", "device", "role", "w_um", "l_um"],
                      [["inv_u", "XMN", "pull-down", WN, LMIN],
                       ["inv_u", "XMP", "pull-up; equal tpLH/tpHL at FO4 tt", wp, LMIN],
                       ["tri_u", "XMN1", "data, at output", WN, LMIN],
                       ["tri_u", "XMN2", "enable, at VSS", WN, LMIN],
                       ["tri_u", "XMP1", "data, at output", wp, LMIN],
                       ["tri_u", "XMP2", "enable, at VDD", wp, LMIN]] +
                      [[f"fine_{l}", d, r, w, ll] for l in FINE_L for d, r, w, ll in
                       (("XMN1", "data, at output", WN, LMIN),
                        ("XMN2", "current, gate at VDD", WN, l),
                        ("XMN3", "enable, at VSS", WN, LMIN),
                        ("XMP1", "data, at output", wp, LMIN),
                        ("XMP2", "current, gate at VSS", wp, l),
                        ("XMP3", "enable, at VDD", WN, LMIN))],
                      note=f"P/N ratio of the unit {ratio:.2f}")
    corners = list(ngrun.CORNERS)
    djobs = [(c, k, wp) for c in ("inv_u", "tri_u", "kinv") for k in corners]
    delays = ngrun.pmap(delay_job, djobs)
    loads = dict(ngrun.pmap(load_job, [(k, wp) for k in corners]))
    weights = dict(ngrun.pmap(weight_job, [(k, wp) for k in corners]))

    rows = []
    names = {"kinv": "sky130_fd_sc_hd__inv_1"}
    for cell, corner, res in delays:
        for fo in FANOUTS:
            tplh, tphl, cin = res[fo]
            rows.append([names.get(cell, cell), corner, fo, tplh * 1e12, tphl * 1e12,
                         (tplh + tphl) / 2 * 1e12, cin * 1e15])
    ngrun.write_table("cell_delay.csv", "cells.py",
                      ["cell", "corner", "fanout", "tpLH_ps", "tpHL_ps", "tp_ps", "cin_fF"], rows,
                      note="stage 3 of a 4-stage like chain; cin by charge at the measured input")

    lrows = []
    for corner in corners:
        keys = sorted({k[:3] for k in loads[corner]})
        for cell, state, term in keys:
            lrows.append([cell, corner, state, term] +
                         [loads[corner][(cell, state, term, win)] * 1e15 for win in WINDOWS])
    ngrun.write_table("cell_load.csv", "cells.py",
                      ["cell", "corner", "state", "terminal", "c_fF_0p78ns", "c_fF_2p9ns"], lrows,
                      note="by charge, terminal ramped 0-VDD in 100 ps, other terminal at a rail (mean of both) "
                           "or open when enabled; charge counted 0.78 ns (half period at 640 MHz) and 2.9 ns after the edge")

    frows = []
    for corner in corners:
        cur, ld = weights[corner], loads[corner]
        for l in FINE_L:
            c = f"fine_{l}"
            wn = cur[(c, "n")] / cur[("tri_u", "n")]
            wpp = cur[(c, "p")] / cur[("tri_u", "p")]
            frows.append([l, corner, cur[(c, "n")] * 1e6, cur[(c, "p")] * 1e6,
                          wn, wpp, (wn + wpp) / 2,
                          ld[(c, "on", "in", WINDOWS[0])] * 1e15, ld[(c, "off", "in", WINDOWS[0])] * 1e15,
                          ld[(c, "off", "out", WINDOWS[0])] * 1e15, ld[(c, "off", "out", WINDOWS[1])] * 1e15])
    ngrun.write_table("fine_unit.csv", "cells.py",
                      ["L_um", "corner", "I_n_uA", "I_p_uA", "weight_n", "weight_p", "weight",
                       "cin_on_fF", "cin_off_fF", "cout_off_0p78ns_fF", "cout_off_2p9ns_fF"], frows,
                      note="I at output = VDD/2, input at a rail, enabled; weight = I / I(tri_u) same side")
    for corner in corners:
        cur = weights[corner]
        print(f"{corner}: tri_u I_n {cur[('tri_u', 'n')] * 1e6:.1f} uA I_p {cur[('tri_u', 'p')] * 1e6:.1f} uA")


if __name__ == "__main__":
    main()
