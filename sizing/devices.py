"""Device sweeps: sky130_fd_pr__nfet_01v8 and __pfet_01v8 at tt, ss_hot, ff_cold.

One `.dc` sweep of V_GS from 0 to VDD a deck, with every length
L = 0.15 ... 8 um at W = 1 um and V_DS = VDD/2 and VDD as parallel instances
(source and bulk at 0 V; the pfet is swept with negative gate and drain, which
is the same bias). From I_D(V_GS):
    I_D/W           (uA/um)
    gm   = dI_D/dV_GS (central difference on a 10 mV grid)
    gm/I_D          (1/V)
    gm/W            (uS/um)
    V_th            constant-current threshold: V_GS at which I_D = 100 nA * W/L,
                    interpolated in log(I_D).
Writes tables/fet_<n|p>_<corner>.csv and tables/fet_vth.csv.

Kit bins (read from continuous/models_fet.spice, the same for both devices):
L bins 0.15-0.18-0.25-0.5-1-2-4-8-20.2 um, W bins 0.42-0.55-1-3-5-7-1010 um,
every L bin with every W bin, so W = 1 um is legal at every length swept here.
"""
import numpy as np

import ngrun

LENGTHS = [0.15, 0.3, 0.5, 1, 2, 4, 8]   # um
W = 1.0                                  # um, binned at every L above
STEP = 0.01                              # V_GS step, V
I_VTH = 100e-9                           # A per square, constant-current V_th


def sweep(job):
    """One deck: all lengths, both V_DS, one device type, one corner."""
    dev, corner = job
    _, vdd, _ = ngrun.CORNERS[corner]
    sign = 1 if dev == "n" else -1
    model = f"sky130_fd_pr__{dev}fet_01v8"
    body = [ngrun.header(f"{model} I_D(V_GS) sweep", corner, options="gmin=1e-15"),
            f"Vg g 0 0"]
    probes = []
    for i, l in enumerate(LENGTHS):
        for j, vds in enumerate((vdd / 2, vdd)):
            body.append(f"Vd{i}_{j} d{i}_{j} 0 {sign * vds:.4f}")
            body.append(f"X{i}_{j} d{i}_{j} g 0 0 {model} w={W} l={l}")
            probes.append((l, vds, f"i(vd{i}_{j})"))
    stop = sign * vdd
    body += [".control", ngrun.WRSET,
             f"dc Vg 0 {stop:.4f} {sign * STEP}",
             "wrdata id.txt " + " ".join(p[2] for p in probes),
             ".endc", ".end"]
    res = ngrun.run(f"fet_{dev}_{corner}", "\n".join(body) + "\n", ["id.txt"])
    names, data = res["id.txt"]
    vgs = np.abs(data[:, 0])
    rows, vth_rows = [], []
    for l, vds, vec in probes:
        i_d = np.abs(ngrun.col(res, "id.txt", vec))
        gm = np.gradient(i_d, vgs)
        gm_id = gm / np.maximum(i_d, 1e-18)
        for k in range(len(vgs)):
            rows.append([l, round(vds, 3), round(vgs[k], 3), i_d[k] / W * 1e6,
                         gm_id[k], gm[k] / W * 1e6])
        target = I_VTH * W / l
        above = np.where(i_d >= target)[0]
        if len(above) == 0 or above[0] == 0:
            raise RuntimeError(f"{model} {corner} L={l}: no V_th crossing")
        k = above[0]
        f = (np.log(target) - np.log(i_d[k - 1])) / (np.log(i_d[k]) - np.log(i_d[k - 1]))
        vth = vgs[k - 1] + f * (vgs[k] - vgs[k - 1])
        vth_rows.append([dev, corner, l, round(vds, 3), vth, i_d[-1] / W * 1e6,
                         float(np.max(gm_id[vgs > 0.05]))])
    ngrun.write_table(f"fet_{dev}_{corner}.csv", "devices.py",
                      ["L_um", "VDS_V", "VGS_V", "ID_per_W_uA_um",
                       "gm_over_ID_per_V", "gm_per_W_uS_um"], rows,
                      note=f"{model} W={W} um, source=bulk=0; |V| for pfet")
    return vth_rows


def main():
    jobs = [(d, c) for d in ("n", "p") for c in ngrun.CORNERS]
    out = ngrun.pmap(sweep, jobs)
    rows = [r for part in out for r in part]
    ngrun.write_table("fet_vth.csv", "devices.py",
                      ["device", "corner", "L_um", "VDS_V", "Vth_V",
                       "ID_per_W_at_VGS_VDD_uA_um", "gm_over_ID_max_per_V"], rows,
                      note="Vth: constant current, V_GS at I_D = 100 nA * W/L; |V| for pfet")


if __name__ == "__main__":
    main()
