#!/usr/bin/env python3
# quad layout: Johnson divide-by-4 with output buffers, sky130
"""Draws spice/quad.spice as one row of devices around a wiring channel.

    python3 layout/quad.py build/layout/quad.gds

The nfets sit below the channel on VSS, the pfets above it on VDD.  Each
device is one diffusion strip with its fingers joined by a poly bar on the
channel side.  Every source, drain and gate that is not a supply takes a met1
column into the channel, where each net has one met2 track; supply contacts
run on li1 to the rails.
"""

import datetime
import sys

import gdstk

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}
BOUNDARY = (235, 4)

# pitches in um; every column carries at most one pfet and one nfet terminal
COLUMN = 0.46        # contacted poly pitch, and met1 columns 0.26 wide at 0.20 spacing
TRACK = 0.48         # met2 tracks 0.26 wide; columns of two nets at one x stay 0.16 apart
X0 = 1.2
SUPPLIES = ("VDD", "VSS")
# The clock spines run the block's length past every flop, so they keep an
# empty track either side: coupling to the next track set the ckb to ckp skew
# and with it the duty cycle (doc/failures.md).
SPINES = ("ckp", "ckb")

# N row in y, from the VSS rail up to the channel
RAIL = 0.48
N_WIDEST = 0.84
P_WIDEST = 1.26
GAP_TAP = 0.45       # diffusion to tap strip, room for the implant boundary and poly end caps


class Device:
    """One transistor: contacts from column start, fingers between them, a gate pad column."""

    def __init__(self, kind, width, fingers, gate, even, odd, start=0, gate_col=None):
        self.kind = kind
        self.width = width
        self.fingers = fingers
        self.nets = {"gate": gate, "even": even, "odd": odd}
        self.start = start
        self.gate_col = start + fingers + 1 if gate_col is None else gate_col

    def columns(self):
        """Relative columns of the contacts (with their nets) and of the gate pad."""
        contacts = [(self.start + k, self.nets["even"] if k % 2 == 0 else self.nets["odd"])
                    for k in range(self.fingers + 1)]
        return contacts, self.gate_col


# ---------------------------------------------------------------------------
# Devices, as in spice/quad.spice (units: nfet 0.42/0.15, pfet 1.04/0.15)

def flop(p, d, qo, ql, ckp, ckb, rst_n, rst, mo):
    """quad_ff as slots of (pfet, nfet), its ports as in the schematic; internal nets carry the prefix p."""
    m1, m2, mx, km1, km2 = p + "m1", p + "m2", p + "mx", p + "km1", p + "km2"
    s1, sy, ks1, ks2 = p + "s1", p + "sy", p + "ks1", p + "ks2"
    P, N = "p", "n"
    # Slots run from the output end: the clamp and the output inverter beside
    # buffer A, the slave node s1's four slots together, then m2's four, so
    # that the nets on the output edge's path are the shortest.
    return [
        # output clamp: XOC, an nfet alone
        (Device(N, 0.42, 1, rst, "VSS", qo),),
        # output inverter
        (Device(P, 1.04, mo, s1, "VDD", qo),
         Device(N, 0.42, mo, s1, "VSS", qo)),
        # slave NOR: S1P / S1N
        (Device(P, 1.04, 2, s1, ql, sy),
         Device(N, 0.42, 2, s1, ql, "VSS")),
        # slave keeper: KS2 / KS3
        (Device(P, 0.42, 1, ckp, ks1, s1, start=1),
         Device(N, 0.42, 1, ckb, ks2, s1, start=1, gate_col=0)),
        # slave gate TS2 / TS1, two fingers each
        (Device(P, 1.26, 2, ckb, m2, s1, start=1),
         Device(N, 0.84, 2, ckp, m2, s1, start=1, gate_col=0)),
        # master NAND: M1P / M1N, then M1R / M1Q
        (Device(P, 1.04, 2, m1, "VDD", m2),
         Device(N, 0.84, 2, m1, mx, m2)),
        (Device(P, 0.42, 1, rst_n, m2, "VDD"),
         Device(N, 0.84, 2, rst_n, "VSS", mx)),
        # master keeper: KM1 / KM4, then KM2 / KM3
        (Device(P, 0.42, 1, m2, "VDD", km1),
         Device(N, 0.42, 1, m2, km2, "VSS")),
        (Device(P, 0.42, 1, ckb, km1, m1, start=1),
         Device(N, 0.42, 1, ckp, km2, m1, start=1, gate_col=0)),
        # master gate TM2 / TM1
        (Device(P, 0.84, 1, ckp, d, m1, start=1),
         Device(N, 0.42, 1, ckb, d, m1, start=1, gate_col=0)),
        # slave NOR: S1R / S1Q
        (Device(P, 1.04, 2, rst, "VDD", sy),
         Device(N, 0.42, 1, rst, ql, "VSS", gate_col=3)),
        # slave keeper: KS1 / KS4
        (Device(P, 0.42, 1, ql, "VDD", ks1),
         Device(N, 0.42, 1, ql, ks2, "VSS")),
    ]


def inverter(a, y, units):
    return [(Device("p", 1.04, units, a, "VDD", y), Device("n", 0.42, units, a, "VSS", y))]


def nor_half(a, b, y, mid):
    """NOR2 y = !(a | b): pull-up a over b in series at two units, pull-downs in parallel."""
    return [
        (Device("p", 1.04, 2, b, "VDD", mid),
         Device("n", 0.42, 1, b, y, "VSS", gate_col=3)),
        (Device("p", 1.04, 2, a, y, mid),
         Device("n", 0.42, 1, a, y, "VSS", gate_col=3)),
    ]


def output_chain(a, b, y):
    """quad_obuf, from the pin inwards: buffer B of 44 units, then A of 11 beside the flop."""
    return inverter(b, y, 44) + inverter(a, b, 11)


# Left half: CLK_I's output chain, then flop 1 of the Johnson pair.  The right
# half is this same drawing reflected about the block's centre line, with CLK_Q's
# nets, so both flops and both output chains have equal devices, equal wires and
# equal tracks (duty cycle and I/Q spacing rest on that symmetry).
LEFT = output_chain("o1", "bi", "i") + flop("f1.", "d1", "o1", "l1", "ckp", "ckb", "rst_n", "rst", 3)
MIRROR = {"o1": "o2", "bi": "bq", "i": "q", "d1": "l1", "l1": "l2"}

# Centre: the en synchroniser, the clock split, the clear inverter and the next-state NORs
CENTRE = (flop("s1.", "en", "sq1", "en1", "ckp", "ckb", "rst_n", "rst", 1)
          + flop("s2.", "en1", "sq2", "en_s", "ckp", "ckb", "rst_n", "rst", 1)
          + inverter("clk", "ckb", 3)
          + inverter("ckb", "ckp", 6)
          + inverter("rst_n", "rst", 2)
          + nor_half("en_s", "l1", "na", "nap")
          + nor_half("l2", "na", "d1", "nbp"))


def mirror_net(net):
    if net in MIRROR:
        return MIRROR[net]
    if net.startswith("f1."):
        return "f2." + net[3:]
    return net


# ---------------------------------------------------------------------------
# Placement: slots left to right, both rows from one base column

def place(slots, base, last):
    """Absolute columns of every device; last[row] is (column, is_gate) of the row's end."""
    placed = []
    for slot in slots:
        need = base
        for device in slot:
            contacts, gate = device.columns()
            first = min([c for c, _ in contacts] + [gate])
            first_is_gate = gate == first
            end, end_is_gate = last[device.kind]
            if end is not None:
                gap = 1 if end_is_gate != first_is_gate else 2
                need = max(need, end + gap - first)
        for device in slot:
            contacts, gate = device.columns()
            contacts = [(need + c, net) for c, net in contacts]
            gate = need + gate
            placed.append((device, contacts, gate))
            right = max([c for c, _ in contacts] + [gate])
            last[device.kind] = (right, gate == right)
        base = need
    return placed, last


def build():
    last = {"p": (None, False), "n": (None, False)}
    left, last = place(LEFT, 0, last)
    centre, last = place(CENTRE, 0, last)
    edge = max(c for c, _ in last.values())
    left_end = max(max([c for c, _ in cs] + [g]) for _, cs, g in left)
    total = edge + 2 + left_end
    right = []
    for device, contacts, gate in left:
        mirrored = Device(device.kind, device.width, device.fingers,
                          *(mirror_net(device.nets[k]) for k in ("gate", "even", "odd")))
        right.append((mirrored,
                      [(total - c, mirror_net(net)) for c, net in reversed(contacts)],
                      total - gate))
    return left + centre + right, total


# ---------------------------------------------------------------------------
# Channel: one met2 track for each net that spans more than one column

def column_items(placed, total):
    """{(row, column): net} for every terminal that takes a met1 column.

    A gate held at a supply takes a track like any net; that track meets its
    rail through a tie column beyond the row's end (VDD's at the left end,
    coming down from the top like a pfet's column, VSS's at the right end)."""
    items = {}
    for device, contacts, gate in placed:
        terminals = [(col, net) for col, net in contacts if net not in SUPPLIES]
        for col, net in terminals + [(gate, device.nets["gate"])]:
            key = (device.kind, col)
            if key in items:
                raise SystemExit(f"layout: two {device.kind}fet terminals at column {col}")
            items[key] = net
    tied = set(items.values()) & set(SUPPLIES)
    if "VDD" in tied:
        items[("p", -2)] = "VDD"
    if "VSS" in tied:
        items[("n", total + 2)] = "VSS"
    return items


def symmetric_group(net):
    """Nets of the two halves that share one track index."""
    if net.startswith("f2."):
        return "f1." + net[3:]
    pairs = {"o2": "o1", "bq": "bi", "q": "i"}
    return pairs.get(net, net)


def assign_tracks(items):
    """Tracks from the top of the channel down.  A pfet column comes down from
    above and an nfet column up from below, so where the two rows hold
    different nets at one column the pfet's net must sit on a higher track."""
    columns = {}
    for (row, col), net in items.items():
        columns.setdefault(net, set()).add(col)
    spans = {}
    for net, cols in columns.items():
        if len(cols) > 1:
            spans.setdefault(symmetric_group(net), []).append((min(cols), max(cols)))
    above = {group: set() for group in spans}
    for (row, col), net in items.items():
        if row != "p" or ("n", col) not in items:
            continue
        low = items[("n", col)]
        if low == net:
            continue
        high_group, low_group = symmetric_group(net), symmetric_group(low)
        if high_group not in spans or low_group not in spans:
            raise SystemExit(f"layout: column {col} joins {net} and {low} without a track")
        above[low_group].add(high_group)

    track = {}
    index = 0
    while len(track) < len(spans):
        ready = sorted((g for g in spans if g not in track and above[g] <= set(track)),
                       key=lambda g: min(a for a, _ in spans[g]))
        if not ready:
            raise SystemExit("layout: the pfet-over-nfet order of tracks has a cycle")

        # a clock spine runs alone, with an empty track either side
        spine = [g for g in ready if g in SPINES]
        if spine:
            if index > 0 and index - 1 in track.values():
                index += 1
            track[spine[0]] = index
            index += 2
            continue

        used = []
        for group in ready:
            # two tracks on one line keep two columns between their ends
            if all(a > e + 1 or s > d + 1 for a, d in spans[group] for s, e in used):
                track[group] = index
                used.extend(spans[group])
        index += 1
    return {net: track[symmetric_group(net)] for net in columns if symmetric_group(net) in track}, index


# ---------------------------------------------------------------------------
# Drawing

def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    snap = lambda v: round(v / 0.005) * 0.005
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def draw(placed, total, tracks, n_tracks, items):
    cell = gdstk.Cell("quad")
    xcol = lambda c: X0 + COLUMN * c

    # rows: y of the channel-side diffusion edge, and u (into the row) to y
    n_edge = RAIL + GAP_TAP + N_WIDEST
    first_track = n_edge + 0.51 + 0.30
    top_track = first_track + TRACK * (n_tracks - 1)
    p_edge = top_track + 0.30 + 0.51
    track_y = lambda t: top_track - TRACK * t
    to_y = {"n": lambda u: n_edge - u, "p": lambda u: p_edge + u}
    rail_u = {"n": N_WIDEST + GAP_TAP, "p": P_WIDEST + GAP_TAP}
    columns_used = [col for _, col in items]
    x_lo = xcol(min(columns_used + [0])) - 0.8
    x_hi = xcol(max(columns_used + [total])) + 0.8

    # rails, tap strips, implants and well
    for row in ("n", "p"):
        y, r = to_y[row], rail_u[row]
        rect(cell, LI, x_lo, y(r), x_hi, y(r + RAIL))
        rect(cell, MET1, x_lo, y(r), x_hi, y(r + RAIL))
        rect(cell, TAP, x_lo + 0.2, y(r + 0.035), x_hi - 0.2, y(r + 0.445))
        tap_implant, diff_implant = (PSDM, NSDM) if row == "n" else (NSDM, PSDM)
        rect(cell, tap_implant, x_lo + 0.075, y(r - 0.2), x_hi - 0.075, y(r + 0.57))
        rect(cell, diff_implant, x_lo + 0.075, y(-0.125), x_hi - 0.075, y(r - 0.2))
        rect(cell, NPC, x_lo + 0.2, y(-0.52), x_hi - 0.2, y(-0.13))
        x = x_lo + 0.4
        while x + 0.4 < x_hi:
            for layer in (LICON, MCON):
                rect(cell, layer, x - 0.085, y(r + 0.155), x + 0.085, y(r + 0.325))
            x += COLUMN
    rect(cell, NWELL, x_lo, to_y["p"](-0.30), x_hi, to_y["p"](rail_u["p"] + 0.445 + 0.20))

    # devices
    column_span = {}   # (row, column) -> y where the column leaves its pad
    for device, contacts, gate in placed:
        y = to_y[device.kind]
        w = device.width
        xs = [xcol(c) for c, _ in contacts]
        rect(cell, DIFF, xs[0] - 0.145, y(0), xs[-1] + 0.145, y(w))

        # fingers and the poly bar to the gate pad
        fingers = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
        for xf in fingers:
            rect(cell, POLY, xf - 0.075, y(w + 0.13), xf + 0.075, y(-0.40))
        xg = xcol(gate)
        rect(cell, POLY, min(fingers[0] - 0.075, xg - 0.135), y(-0.40),
             max(fingers[-1] + 0.075, xg + 0.135), y(-0.25))
        rect(cell, POLY, xg - 0.135, y(-0.49), xg + 0.135, y(-0.16))
        rect(cell, LICON, xg - 0.085, y(-0.41), xg + 0.085, y(-0.24))
        rect(cell, LI, xg - 0.085, y(-0.51), xg + 0.085, y(-0.14))
        rect(cell, MCON, xg - 0.085, y(-0.41), xg + 0.085, y(-0.24))
        column_span[(device.kind, gate)] = y(-0.18)

        # source and drain contacts
        n_licon = max(1, int((w - 0.12 + 0.17) / 0.34))
        stack = n_licon * 0.17 + (n_licon - 1) * 0.17
        for (col, net), x in zip(contacts, xs):
            u0 = (w - stack) / 2
            for k in range(n_licon):
                rect(cell, LICON, x - 0.085, y(u0 + 0.34 * k), x + 0.085, y(u0 + 0.34 * k + 0.17))
            if net in SUPPLIES:
                rect(cell, LI, x - 0.085, y(0), x + 0.085, y(rail_u[device.kind] + 0.1))
            else:
                rect(cell, LI, x - 0.085, y(0), x + 0.085, y(max(w, 0.42)))
                rect(cell, MCON, x - 0.085, y(0), x + 0.085, y(0.17))
                column_span[(device.kind, col)] = y(0.23)

    # tie columns start inside their rails
    for (row, col), net in items.items():
        if col < 0 or col > total:
            column_span[(row, col)] = to_y[row](rail_u[row] + RAIL / 2)

    # met1 columns into the channel, met2 tracks and their vias
    nets_at = {}
    for (row, col), net in items.items():
        nets_at.setdefault(col, {})[row] = net
    track_ends = {}
    for col, rows in sorted(nets_at.items()):
        x = xcol(col)
        for row, net in rows.items():
            other = rows.get("n" if row == "p" else "p")
            if other == net:
                if row == "n":
                    continue
                y0, y1 = column_span[("p", col)], column_span[("n", col)]
            else:
                y_track = track_y(tracks[net])
                y0 = column_span[(row, col)]
                y1 = y_track - 0.16 if row == "p" else y_track + 0.16
            rect(cell, MET1, x - 0.13, y0, x + 0.13, y1)
            if net in tracks:
                y_track = track_y(tracks[net])
                rect(cell, VIA, x - 0.075, y_track - 0.075, x + 0.075, y_track + 0.075)
                lo, hi = track_ends.get(net, (x, x))
                track_ends[net] = (min(lo, x), max(hi, x))
    for net, (lo, hi) in track_ends.items():
        y_track = track_y(tracks[net])
        rect(cell, MET2, lo - 0.16, y_track - 0.13, hi + 0.16, y_track + 0.13)

    # port labels on metal
    for net in ("clk", "en", "rst_n", "i", "q"):
        if net in track_ends:
            lo, hi = track_ends[net]
            cell.add(gdstk.Label(net, ((lo + hi) / 2, track_y(tracks[net])),
                                 layer=LABEL["met2"][0], texttype=LABEL["met2"][1]))
        else:
            col = min(c for c, rows in nets_at.items() if net in rows.values())
            cell.add(gdstk.Label(net, (xcol(col), (n_edge + p_edge) / 2),
                                 layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))
    for net, row in (("VDD", "p"), ("VSS", "n")):
        y = to_y[row](rail_u[row] + RAIL / 2)
        cell.add(gdstk.Label(net, (X0, y), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))

    y_lo, y_hi = to_y["n"](rail_u["n"] + RAIL), to_y["p"](rail_u["p"] + 0.445 + 0.20)
    rect(cell, BOUNDARY, x_lo, y_lo, x_hi, y_hi)
    return cell, (x_hi - x_lo) * (y_hi - y_lo)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/quad.gds"
    placed, total = build()
    items = column_items(placed, total)
    tracks, n_tracks = assign_tracks(items)
    cell, area = draw(placed, total, tracks, n_tracks, items)
    library = gdstk.Library("quad", unit=1e-6, precision=1e-9)
    library.add(cell)
    # a fixed time stamp, so that one source gives one GDS
    library.write_gds(out, timestamp=datetime.datetime(1970, 1, 1))
    print(f"layout: {len(placed)} devices, {total + 1} columns, {n_tracks} tracks, "
          f"{area:.0f} um2 -> {out}")


if __name__ == "__main__":
    main()
