"""Unit-ring speed ratio per corner (finding R4) and a first look at supply
tracking.

Ring (what the DCO is): 4 pseudo-differential stages, sides a and b; stage k
drives a[k+1] from a[k] and b[k+1] from b[k], the last stage crosses
(a3 -> b0, b3 -> a0). On every node:
  n_on tri_u enabled and n_tot - n_on tri_u disabled (their outputs on the
  node, their inputs on the node before), all loading the node;
  one cross-coupled inverter from the other side (weak, see RINGS);
  one tap inverter inv_u driving 15 fF (architecture: each node drives one
  identical tap; taps 15 fF);
  10 fF wire (architecture: ring nodes 10 fF with abutted stages).
The ring starts from a differential state (.ic); diff_mode says whether a0
and b0 stay in antiphase (a latched or common-mode ring is reported, not hidden).

Supply: VDD steps down by 90 mV (100 ps ramp) half way through the transient;
dT/T is the fractional period change, mean period over whole cycles before the
step against after it (settled). The reference is the kit's
sky130_fd_sc_hd__inv_1 FO4 chain (as in cells.py) on the same step: its
fractional delay change. tracking = (dT/T)_ring / (dt/t)_inv1.

Writes tables/ring.csv.
"""
import numpy as np

import cells
import ngrun

STEP_V = 0.090
LIBERTY = {"tt": 1.0, "ss_hot": 0.54, "ff_cold": 1.19}   # inv_1 speed against tt, from the kit's Liberty

# name, units a side, units on, cross-coupled inverter (m, L um, PMOS w um or None = wp),
# tt period guess (s)
RINGS = [
    # 1 unit: a minimum-length cc inverter would equal the drive; at L = 1 um its
    # gate (~12 fF) outweighed the node (277 MHz; sizing/README.md, failures), so
    # 0.42/0.5 both sides: NMOS 0.46 of the unit's (fet_n_tt.csv, 219 vs 476 uA/um),
    # PMOS ~0.1 of the unit's pull-up.
    ("unit", 1, 1, (1, 0.5, 0.42), 2.5e-9),
    # DCO bottom and top: 40 units a side, 5 or 40 on; one minimum inverter as the
    # cc pair = 0.2 of the 5-unit drive (the architecture's limit at the bottom band).
    ("bottom_5of40", 40, 5, (1, 0.15, None), 3.5e-9),
    ("top_40of40", 40, 40, (1, 0.15, None), 0.45e-9),
]


def ring_job(job):
    (name, n_tot, n_on, (m_cc, l_cc, wp_cc), tg), corner, wp = job
    wp_cc = wp_cc or wp
    _, vdd, _ = ngrun.CORNERS[corner]
    tstop = 40 * tg
    tstep = tstop / 2
    lines = [ngrun.header(f"ring {name}: {n_on} of {n_tot} tri_u a side", corner),
             cells.subckts(wp),
             f".subckt cc_inv in out vdd vss\n"
             f"XMN out in vss vss sky130_fd_pr__nfet_01v8 w={cells.WN} l={l_cc} {ngrun.diffusion(cells.WN)} m={m_cc}\n"
             f"XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp_cc} l={l_cc} {ngrun.diffusion(wp_cc)} m={m_cc}\n.ends",
             f"Vdd vdd 0 pwl(0 {vdd} {tstep:.4g} {vdd} {tstep + 100e-12:.4g} {vdd - STEP_V:.4f})"]
    for side in "ab":
        for k in range(4):
            a = f"{side}{k}"
            y = f"{side}{k + 1}" if k < 3 else f"{'b' if side == 'a' else 'a'}0"
            lines.append(f"Xon_{a} {a} {y} vdd 0 vdd 0 tri_u m={n_on}")
            if n_tot > n_on:
                lines.append(f"Xoff_{a} {a} {y} 0 vdd vdd 0 tri_u m={n_tot - n_on}")
    for k in range(4):
        lines.append(f"Xcca{k} b{k} a{k} vdd 0 cc_inv")
        lines.append(f"Xccb{k} a{k} b{k} vdd 0 cc_inv")
    for side in "ab":
        for k in range(4):
            n = f"{side}{k}"
            lines += [f"Cw_{n} {n} 0 10f", f"Xtap_{n} {n} t{n} vdd 0 inv_u", f"Ct_{n} t{n} 0 15f"]
    ic = " ".join(f"v(a{k})={vdd if k % 2 else 0} v(b{k})={0 if k % 2 else vdd}" for k in range(4))
    lines += [f".ic {ic}", ".control", ngrun.WRSET, "save v(a0) v(b0) v(a2)",
              f"tran {tg / 200:.3g} {tstop:.4g} 0 {tg / 100:.3g}",
              "wrdata w.txt v(a0) v(b0)", ".endc", ".end"]
    res = ngrun.run(f"ring_{name}_{corner}", "\n".join(lines) + "\n", ["w.txt"])
    t = ngrun.col(res, "w.txt", "time")
    a0, b0 = ngrun.col(res, "w.txt", "v(a0)"), ngrun.col(res, "w.txt", "v(b0)")
    d = a0 - b0
    up = ngrun.crossings(t, d, 0.0, True)
    pre = up[(up > 0.3 * tstop) & (up < tstep)]
    post = up[up > tstep + 0.15 * tstop]
    if len(pre) < 4 or len(post) < 4:
        raise RuntimeError(f"ring {name} {corner}: too few cycles ({len(pre)}, {len(post)})")
    t_pre = (pre[-1] - pre[0]) / (len(pre) - 1)
    t_post = (post[-1] - post[0]) / (len(post) - 1)
    # differential mode: a0 and b0 in antiphase, full swing
    w = t > 0.3 * tstop
    corr = np.corrcoef(a0[w], b0[w])[0, 1]
    swing = np.percentile(d[w], 99) - np.percentile(d[w], 1)
    diff_mode = bool(corr < -0.8 and swing > 1.6 * vdd)
    return name, corner, 1 / t_pre, (t_post - t_pre) / t_pre, diff_mode, corr


def inv1_job(corner):
    """Kit inv_1 FO4 chain: fractional delay change for the same supply step."""
    _, vdd, _ = ngrun.CORNERS[corner]
    period, tstop = 2e-9, 40e-9
    tstep = tstop / 2
    l, nodes = cells.chain_netlist("kinv", "f4", 4)
    l = [x.replace(f" {nodes[0]} ", " in ", 1) if x.startswith("Xf4s0") else x for x in l]
    lines = [ngrun.header("sky130_fd_sc_hd__inv_1 FO4 on a supply step", corner, sc_hd=True),
             cells.subckts(1.0),
             f"Vdd vdd 0 pwl(0 {vdd} {tstep:.4g} {vdd} {tstep + 100e-12:.4g} {vdd - STEP_V:.4f})",
             f"Vin in 0 pulse(0 {vdd} 1n 60p 60p {period / 2 - 60e-12:.4g} {period:.4g})"] + l
    lines += [".control", ngrun.WRSET, f"save v({nodes[2]}) v({nodes[3]}) vdd",
              f"tran 1p {tstop:.4g} 0 2p",
              f"wrdata w.txt v({nodes[2]}) v({nodes[3]}) v(vdd)", ".endc", ".end"]
    res = ngrun.run(f"inv1_step_{corner}", "\n".join(lines) + "\n", ["w.txt"])
    t = ngrun.col(res, "w.txt", "time")
    vi = ngrun.col(res, "w.txt", f"v({nodes[2]})")
    vo = ngrun.col(res, "w.txt", f"v({nodes[3]})")
    vs = ngrun.col(res, "w.txt", "v(vdd)")

    def tp(t0, t1):
        ds = []
        for rising in (True, False):
            for x in ngrun.crossings(t, vi - vs / 2, 0.0, rising):
                if t0 < x < t1:
                    y = ngrun.crossings(t, vo - vs / 2, 0.0, not rising)
                    y = y[y > x]
                    if len(y):
                        ds.append(y[0] - x)
        if len(ds) < 4:
            raise RuntimeError(f"inv1 step {corner}: too few edges")
        return float(np.mean(ds))

    d0 = tp(4e-9, tstep)
    d1 = tp(tstep + 4e-9, tstop - period)
    return corner, d0, (d1 - d0) / d0


def main():
    wp = float([r for r in ngrun.read_table("unit_cells.csv")
                if r["cell"] == "inv_u" and r["device"] == "XMP"][0]["w_um"])
    corners = list(ngrun.CORNERS)
    jobs = [(r, c, wp) for r in RINGS for c in corners]
    rings = ngrun.pmap(ring_job, jobs)
    inv1 = {c: (d, f) for c, d, f in ngrun.pmap(inv1_job, corners)}
    f_tt = {name: f for name, c, f, *_ in rings if c == "tt"}
    rows = []
    for name, corner, f, dtt, diff_mode, corr in rings:
        cfg = [r for r in RINGS if r[0] == name][0]
        rows.append([name, cfg[1], cfg[2], corner, f / 1e6, f / f_tt[name], LIBERTY[corner],
                     dtt * 100, inv1[corner][1] * 100, dtt / inv1[corner][1],
                     inv1[corner][0] * 1e12, "yes" if diff_mode else "no", corr])
    ngrun.write_table("ring.csv", "ring.py",
                      ["ring", "units_a_side", "units_on", "corner", "f_MHz", "f_over_tt",
                       "liberty_f_over_tt", "dT_over_T_pct_for_-90mV", "inv1_fo4_dt_over_t_pct_for_-90mV",
                       "tracking_ratio", "inv1_fo4_tp_ps", "diff_mode", "a0_b0_corr"], rows,
                      note="4 pseudo-differential stages of tri_u, 10 fF wire + unit tap (15 fF) a node")
    for r in rows:
        print(", ".join(str(ngrun.fmt(v)) for v in r))


if __name__ == "__main__":
    main()
