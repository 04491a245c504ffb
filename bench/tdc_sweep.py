"""tdc_sweep: count errors of troughtrack's embedded TDC at one corner."""
import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent / "model"))
import spicerun as sr  # noqa: E402
from phase import decode  # noqa: E402

# Configurations
TARGETS_MHZ = (320, 480, 640)
FINE_FULL = 1023
TOP_BAND = 31
HOLD_AFTER = ("top", FINE_FULL)   # the fastest ring, and nothing left to wait for

# DCO-only search
SEARCH_BANDS = (0, 8, 16, 24, 31)
SEARCH_DWELL = 10e-9
SEARCH_SETTLE = 4e-9        # a fine-code step from 0 to full takes about three cycles
SEARCH_TMAX = 40e-12
CAL_CYCLES = 6              # calibration: cycles a configuration ...
CAL_SETTLE = 0.5            # ... the first part of them left to settle
TAP_LOAD = "5.1f"           # a sampler plus prediv's clock input or its dummy
QUAD_LOAD = "5.6f"          # quad's clock input, on ph0 only
REF_LOAD = "142f"           # the tdc's ref input and tree, its route, codereg's and the logic's clock pins

# Edge generator (bench/tdc/refgen.spice)
EDGE = 50e-12               # code, enable and window edges
PULSE = 1.05                # refin pulse width at least, in driver delays, so ref swings fully
STEP_START = 0.04e-9        # a pulse's fall to the next train starting to be selected
STEP_END = 0.12e-9          # ... and fully selected, after the pulse is past 30 %
QUIET = 0.04e-9             # margin around every step of the register
MAX_STEPS = 6               # register steps from one fire to the next, at most
MAX_BRIDGED = 16            # ... where no path of the window's own trains exists
BRIDGE_MARGIN = 1e-12       # a bridge's pulse lies this far inside the switch window
MIN_SPACING = 0.6e-9        # ref rise to rise: the word must settle before it is read
HOLD = 12.5e-9              # hold edge: ref high for half a 40 MHz reference period
SHIFT = 5e-12               # boundary edges aim this far either side of the crossing
MIN_DELAY = 10e-12          # shortest line delay
PROBE_ROOM = 60e-12         # a probe's line, so that its correction leaves it positive

# Runs
# Cycles after each code step. The sweep's edges follow the taps themselves and
# its probes come last, so they need no settled period. The boundary run aims
# its edges from where the probes landed, so it waits for the period to settle.
SETTLE_CYCLES = {"sweep": 2, "boundary": 3}
SETTLE_EXTRA = 0.3e-9
STEPS_PER_CYCLE = 10        # maximum time step T / STEPS_PER_CYCLE, and at most TMAX
TMAX = 40e-12
RELTOL = 3e-3
OPTIONS = "bypass=1"
RUN_MINUTES = int(os.environ.get("TROUGHTRACK_RUN_MINUTES", "30"))
WINDOW_EXTRA = 0.5e-9       # a window's length past its first cycle and planned edges

# Judging
READ_BEFORE = 5e-12         # a word is read this long before the next ref rise
SWEEP_GAP = 3.0             # widest stretch of two cycles left without an edge, sixteenths
SETTLE_GUARD = 100e-12      # the word must settle this long before it is read
CAPTURE = 12.5e-9           # the logic captures the word on ref's fall, half a 40 MHz period on

# Wire loads of the top (spice/troughtrack.spice) and the logic's inputs
REF_WIRE = "30f"            # refbuf to the tdc's tree root and codereg, and to the logic
CODEREG_CLOCK_PIN = "15f"   # its 6-unit clock inverter and 5 um of pin wire (spice/codereg.spice)
LOGIC_CLOCK_PIN = "7.4f"    # sky130_fd_sc_hd__clkbuf_16 A, the root of the logic's clock tree
COUNT_WIRE = "2f"
Q_WIRE = "20f"
LOGIC_PIN = "2f"
QUAD_EN_WIRE = "20f"
QUAD_OUT_WIRE = "4f"
FABRIC_LOAD = "0.5p"

PORTS_DCO = (["en"] + [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(10)]
             + [f"ph{k}" for k in range(8)])
PH = [f"ph{k}" for k in range(8)]
A = [f"a{k}" for k in range(6)]
B = [f"b{k}" for k in range(6)]
Q = [f"q{k}" for k in range(20)]


def note(text):
    print(f"tdc_sweep: {text}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- deck parts
def pwl(name, node, points):
    """A PWL voltage source; repeated times are nudged forward by a femtosecond."""
    out, last = [], -1.0
    for t, v in points:
        if t <= last:
            t = last + 1e-15
        out.append(f"{t:.6e} {v:.6g}")
        last = t
    return f"V{name} {node} 0 PWL(" + " ".join(out) + ")"


def code_sources(segments, vdd):
    """PWL band and fine inputs: the code of segment i holds from its start time."""
    lines = []
    for name, width, pick in (("band", 5, 0), ("fine", 10, 1)):
        for k in range(width):
            state = (segments[0][1][pick] >> k) & 1
            points = [(0.0, vdd * state)]
            for t, code in segments[1:]:
                bit = (code[pick] >> k) & 1
                if bit != state:
                    points += [(t, vdd * state), (t + EDGE, vdd * bit)]
                    state = bit
            lines.append(pwl(f"{name}{k}", f"{name}{k}", points))
    return lines


def subckt_ports(netlist, name):
    """Port list of subcircuit NAME in the listed cells."""
    text = Path(netlist).read_text()
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    sr.fail(f"subcircuit {name} is not in {netlist}")


def quad_instance(netlist):
    """quad on ph0 with its outputs loaded, with or without its rst_n port."""
    nets = {"clk": "ph0", "en": "quad_en", "rst_n": "rst_n", "i": "clk_i", "q": "clk_q",
            "VDD": "vdd_quad", "VSS": "0"}
    ports = subckt_ports(netlist, "quad")
    if set(ports) - set(nets):
        sr.fail(f"quad has ports {ports}; this bench knows {sorted(nets)}")
    return ["Xquad " + " ".join(nets[p] for p in ports) + " quad",
            f"Cl_i clk_i 0 {FABRIC_LOAD}", f"Cl_q clk_q 0 {FABRIC_LOAD}",
            f"Cw_i clk_i 0 {QUAD_OUT_WIRE}", f"Cw_q clk_q 0 {QUAD_OUT_WIRE}",
            f"Cw_qen quad_en 0 {QUAD_EN_WIRE}"]


def top_loads():
    lines = [f"Cw_{n} {n} 0 {COUNT_WIRE}" for n in A + B]
    lines += [f"Cw_{n} {n} 0 {Q_WIRE}" for n in Q]
    lines += [f"Cp_{n} {n} 0 {LOGIC_PIN}" for n in Q]
    lines += [f"Cw_ref ref 0 {REF_WIRE}", f"Cp_code ref 0 {CODEREG_CLOCK_PIN}",
              f"Cp_logic ref 0 {LOGIC_CLOCK_PIN}",
              "Cw_rst rst_n 0 30f"]
    return lines


def crossings(t, v, level, rising=True):
    """Times at which V crosses LEVEL, from the cubic through the four time
    points round each crossing: a tap's or ref's edge spans only a few time
    steps, and a straight line between two of them misplaces it by picoseconds."""
    s = np.sign(v - level)
    found = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    out = np.empty(len(found))
    for n, i in enumerate(found):
        lo, hi = max(i - 1, 0), min(i + 3, len(t))
        coef = np.polyfit(t[lo:hi] - t[i], v[lo:hi] - level, hi - lo - 1)
        a, b = 0.0, t[i + 1] - t[i]
        below = np.polyval(coef, a) < 0
        for _ in range(40):
            mid = (a + b) / 2
            if (np.polyval(coef, mid) < 0) == below:
                a = mid
            else:
                b = mid
        out[n] = t[i] + (a + b) / 2
    return out


def rising(t, v, vdd):
    return crossings(t, v, vdd / 2)


def edge_spans(t, v, vdd, start, end, mids=None):
    """Median times of the rising edges of V in (START, END) from 2 % to VDD/2 and
    from VDD/2 to 98 %. MIDS, V's rising crossings of VDD/2, if already found."""
    mids = rising(t, v, vdd) if mids is None else mids
    mids = mids[(mids > start) & (mids < end)]
    low = sr.crossings(t, v, 0.02 * vdd, rising=True)
    high = sr.crossings(t, v, 0.98 * vdd, rising=True)
    rise, top = [], []
    for x in mids:
        before, after = low[low <= x], high[high >= x]
        if len(before) and len(after):
            rise.append(x - before[-1])
            top.append(after[0] - x)
    if not rise:
        sr.fail("a tap's rising edge could not be measured")
    return float(np.median(rise)), float(np.median(top))


def write_spiceinit():
    """Start-up file of the run folder: one thread, and the HSPICE-compatible
    parser, which loads the kit's models about four times faster."""
    Path(sr.env("DIR"), ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


# ---------------------------------------------------------------- search
def search(vdd):
    """Frequency of the DCO alone at SEARCH_BANDS x fine 0 and full, and the
    reference driver's delay from a tap's edge at each of them."""
    codes = [(b, f) for b in reversed(SEARCH_BANDS) for f in (FINE_FULL, 0)]
    t_en, t0 = 0.1e-9, 0.4e-9
    segments = [(0.0 if j == 0 else t0 + j * SEARCH_DWELL, c) for j, c in enumerate(codes)]
    t_end = t0 + len(codes) * SEARCH_DWELL
    lines = [sr.deck_head("tdc_sweep search: DCO codes at this corner",
                          [BENCH / "tdc" / "refdrive.spice"]),
             "*---- Sources", f"Vdd vdd 0 {vdd}",
             pwl("en", "en", [(0, 0), (t_en, 0), (t_en + EDGE, vdd)])]
    lines += code_sources(segments, vdd)
    lines += ["*---- DUT", "Xdco " + " ".join(PORTS_DCO) + " vdd 0 dco"]
    lines += [f"Cs{k} ph{k} 0 {TAP_LOAD}" for k in range(8)] + [f"Cquad ph0 0 {QUAD_LOAD}"]
    lines += ["*---- Reference driver, following ph0 (its input inverts, as the Schmitt does)",
              f"Bx x 0 V = {{{vdd} - v(ph0)}}", "Xdrv x ref vdd 0 tdc_refdrive",
              f"Cref ref 0 {REF_LOAD}"]
    lines += ["*---- Control", ".control",
              f"tran {SEARCH_TMAX:.3e} {t_end:.6e} 0 {SEARCH_TMAX:.3e}",
              "wrdata search.dat " + " ".join(f"v({p})" for p in PH + ["ref"]), ".endc"]
    started = time.time()
    sr.run("search", "\n".join(lines) + "\n", minutes=5)
    note(f"search: ngspice took {time.time() - started:.0f} s")
    t, waves = sr.read_wrdata(Path(sr.env("DIR")) / "search.dat", 9)
    taps = [rising(t, v, vdd) for v in waves[:8]]
    rises = np.sort(np.concatenate(taps))
    r0, ref = taps[0], rising(t, waves[8], vdd)
    f, driver, spans = {}, [], []
    for j, code in enumerate(codes):
        start, end = t0 + j * SEARCH_DWELL + SEARCH_SETTLE, t0 + (j + 1) * SEARCH_DWELL
        e = rises[(rises > start) & (rises < end)]
        if len(e) > 8:
            e = e[:len(e) - (len(e) - 1) % 8]
        f[code] = (len(e) - 1) / (8 * (e[-1] - e[0])) if len(e) >= 4 else 0.0
        if f[code] > 0:
            spans.append((f[code],) + edge_spans(t, waves[0], vdd, start, end, r0))
        for r in r0[(r0 > start) & (r0 < end)]:
            after = ref[ref > r]
            if len(after) and after[0] - r < 0.5e-9:
                driver.append(after[0] - r)
    if not driver:
        sr.fail("search: the reference driver never followed ph0")
    return f, float(np.median(driver)), sorted(spans)


def calibrate(vdd, configs):
    """The DUT at each configuration's code, ref driven from ph0 as in the long
    run, and a copy of the driver on every tap into the lumped ref load: the
    period, each phase's rise within the cycle and each driver's delay, the
    copies' delays moved by the real driver's own difference, so that the
    sweep run's probes land near their crossings."""
    t0 = 0.4e-9
    dwells = [CAL_CYCLES / freq for _, _, freq in configs]
    starts = [t0 + sum(dwells[:j]) for j in range(len(configs))]
    segments = [(0.0 if j == 0 else starts[j], code) for j, (_, code, _) in enumerate(configs)]
    t_end = starts[-1] + dwells[-1]
    lines = [sr.deck_head("tdc_sweep calibration: the configurations' codes",
                          [BENCH / "tdc" / "refdrive.spice"]),
             "*---- Options", f".options method=trap reltol={RELTOL:g} klu {OPTIONS}",
             "*---- Sources", f"Vdd vdd 0 {vdd}", f"Vquad vdd_quad 0 {vdd}", f"Vrst rst_n 0 {vdd}",
             pwl("en", "en", [(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, vdd)]),
             pwl("qen", "quad_en", [(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, vdd)])]
    lines += code_sources(segments, vdd)
    lines += ["*---- DUT", "Xdco " + " ".join(PORTS_DCO) + " vdd 0 dco",
              "Xpre ph0 ph4 rst_n " + " ".join(A + B) + " vdd 0 prediv",
              "Xtdc ref " + " ".join(PH + A + B + Q) + " vdd 0 tdc"]
    lines += quad_instance(sr.env("NETLIST")) + top_loads()
    lines += ["*---- ref from ph0 (its input inverts, as the Schmitt does)",
              f"Bx x 0 V = {{{vdd} - v(ph0)}}", "Xdrv x ref vdd 0 tdc_refdrive"]
    lines += ["*---- A copy of the driver on every tap, into the lumped load"]
    for k in range(8):
        lines += [f"Bx{k} x{k} 0 V = {{{vdd} - v(ph{k})}}", f"Xdrv{k} x{k} r{k} vdd 0 tdc_refdrive",
                  f"Cref{k} r{k} 0 {REF_LOAD}"]
    lines += ["*---- Control", ".control",
              f"tran {TMAX:.3e} {t_end:.6e} 0 {TMAX:.3e}",
              "wrdata calibrate.dat v(ref) " + " ".join(f"v(ph{k}) v(r{k})" for k in range(8)), ".endc"]
    started = time.time()
    sr.run("calibrate", "\n".join(lines) + "\n", minutes=10)
    note(f"calibrate: ngspice took {time.time() - started:.0f} s")
    t, waves = sr.read_wrdata(Path(sr.env("DIR")) / "calibrate.dat", 17)
    ref = rising(t, waves[0], vdd)
    taps = [rising(t, waves[2 * k + 1], vdd) for k in range(8)]
    copies = [rising(t, waves[2 * k + 2], vdd) for k in range(8)]

    def follow(x, y):
        after = [y[y > a][0] - a for a in x if len(y[y > a])]
        return float(np.median(after)) if after else math.nan

    out = []
    for start, dwell in zip(starts, dwells):
        a, b = start + dwell * CAL_SETTLE, start + dwell
        r0 = taps[0][(taps[0] > a) & (taps[0] < b)]
        if len(r0) < 3:
            sr.fail("calibration: fewer than three cycles of ph0 at a configuration")
        T = (r0[-1] - r0[0]) / (len(r0) - 1)
        offset, delay = {}, {}
        for k in range(8):
            c = taps[k][(taps[k] >= r0[0]) & (taps[k] < r0[-1])]
            n = np.searchsorted(r0, c, side="right") - 1
            offset[k] = float(np.mean((c - r0[n]) / T)) % 1 if len(c) else math.nan
            delay[k] = follow(c, copies[k])
        real = follow(r0[:-1], ref) - delay[0]
        if any(math.isnan(v) for v in list(offset.values()) + list(delay.values()) + [real]):
            sr.fail("calibration: a tap or a driver did not switch")
        out.append({"T": T, "offset": offset, "delay": {k: v + real for k, v in delay.items()},
                    "load": real})
    return out


def spans_at(spans, freq):
    """A tap's edge spans at FREQ, from the nearest measured codes, the slower of two."""
    below = [s for s in spans if s[0] <= freq] or spans[:1]
    above = [s for s in spans if s[0] >= freq] or spans[-1:]
    return max(below[-1][1], above[0][1]), max(below[-1][2], above[0][2])


def band_for(f, fine, target):
    """Band whose frequency at FINE is nearest TARGET, interpolated between measured bands."""
    points = [(b, f[(b, fine)]) for b in SEARCH_BANDS if f[(b, fine)] > 0]
    if len(points) < 2:
        sr.fail(f"search: the ring ran at fewer than two measured bands at fine {fine}")
    bands = np.array([p[0] for p in points], float)
    freqs = np.array([p[1] for p in points])
    estimate = lambda b: float(np.interp(b, bands, freqs))
    b = min(range(int(bands[0]), 32), key=lambda b: abs(estimate(b) - target))
    return b, estimate(b)


def pick_configs(f):
    configs = []
    for target in TARGETS_MHZ:
        for fine in (0, FINE_FULL):
            b, fr = band_for(f, fine, target * 1e6)
            configs.append((f"f{target}", (b, fine), fr))
    for fine in (0, FINE_FULL):
        if f[(TOP_BAND, fine)] <= 0:
            sr.fail("search: no frequency at the top band")
        configs.append(("top", (TOP_BAND, fine), f[(TOP_BAND, fine)]))
    return configs


# ---------------------------------------------------------------- edge plans
def successors(T, spans, pulse, trains, state):
    """Pulses the program can take after a pulse STATE = (train, P, time): the
    next pulse of the same train, or the first pulse of another train that
    starts after the register has stepped and whose previous pulse ended
    before it began to step. SPANS are a tap's rise from 2 % to VDD/2 and on
    to 98 %."""
    rise, top = spans
    name, P, at = state
    earliest = at + pulse + STEP_END + top / 2 + rise + QUIET
    out = []
    if at + T >= earliest:
        out.append((name, P + 8, at + T))
    for other, (p, delay) in trains.items():
        if other == name:
            continue
        j = math.ceil((earliest - delay) / T - p / 8 - 1e-9)
        when = j * T + p * T / 8 + delay
        if when <= at + T - top + STEP_START - QUIET:
            out.append((other, 8 * j + p, when))
    return out


def pulse_width(spans, driver):
    """Pulse of refin: long enough for the driver to swing ref fully, and its
    cut-off copy must still be at its rail when the tap crosses VDD/2, so that
    refin crosses with the tap."""
    return max(PULSE * driver, spans[0] + 2 * QUIET + 0.04e-9)


def program(T, spans, pulse, trains, groups):
    """States of one window: a wait on the first train, then for each group
    (tag, count, residue) COUNT fires, each the earliest pulse reachable in at
    most MAX_STEPS steps whose residue(train, P) is new for the group and which
    comes MIN_SPACING after the last fire, or else the first through bridge
    trains made for it. residue gives None for a train that may only wait."""
    tag, _, residue = groups[0]
    first = next(n for n in trains if residue(n, trains[n][0]) is not None)
    p, delay = trains[first]
    states = [{"train": first, "P": p - 8, "time": delay + (p - 8) * T / 8, "fire": False}]
    last_fire = -math.inf
    for tag, count, residue in groups:
        used = set()
        for _ in range(count):
            s0 = states[-1]
            frontier = {(s0["train"], s0["P"]): [(s0["train"], s0["P"], s0["time"])]}
            best = None
            for _depth in range(MAX_STEPS):
                grown = {}
                for path in frontier.values():
                    for nxt in successors(T, spans, pulse, trains, path[-1]):
                        if (nxt[0], nxt[1]) not in grown:
                            grown[(nxt[0], nxt[1])] = path + [nxt]
                for path in grown.values():
                    name, P, at = path[-1]
                    key = residue(name, P)
                    if key is None or key in used or at - last_fire < MIN_SPACING:
                        continue
                    if best is None or at < best[-1][2]:
                        best = path
                if best is not None:
                    break
                frontier = grown
            if best is None:
                best = bridge(T, spans, pulse, trains, s0, residue, used, last_fire)
            if best is None:
                sr.fail(f"edge plan at {1e-6 / T:.0f} MHz: no path to edge {len(used) + 1} of group "
                        f"{tag} within {MAX_BRIDGED} register steps")
            for name, P, at in best[1:-1]:
                states.append({"train": name, "P": P, "time": at, "fire": False})
            name, P, at = best[-1]
            states.append({"train": name, "P": P, "time": at, "fire": True, "tag": tag})
            used.add(residue(name, P))
            last_fire = at
    return states


def bridge(T, spans, pulse, trains, s0, residue, used, last_fire):
    """The earliest path from state S0 to a train with a new residue through
    wait trains made for it, which are added to TRAINS. A step to another
    train moves the program by a time within the switch window, which at the
    top band of ff_cold is under 20 ps wide, so the window's own trains can
    leave no path. The bridges split the way into equal switches, after as
    many pulses of S0's train as MIN_SPACING asks."""
    rise, top = spans
    low = pulse + STEP_END + top / 2 + rise + QUIET + BRIDGE_MARGIN
    high = T - top + STEP_START - QUIET - BRIDGE_MARGIN
    name, P, at = s0["train"], s0["P"], s0["time"]
    best = None
    for target, (p, delay) in trains.items():
        gap = (p * T / 8 + delay - at) % T
        for switches in range(1, MAX_BRIDGED + 1):
            way = gap + math.ceil((switches * low - gap) / T) * T
            if way > switches * high:
                continue
            stays = max(0, math.ceil((last_fire + MIN_SPACING - at - way) / T - 1e-9))
            arrival = at + stays * T + way
            key = residue(target, round((arrival - delay) / T * 8))
            if key is None or key in used or stays + switches > MAX_BRIDGED:
                continue
            if best is None or arrival < best[0]:
                best = (arrival, target, stays, switches, way)

    # stays on S0's train, then the bridges, each step checked against successors
    if best is None:
        return None
    _, target, stays, switches, way = best
    path = [(name, P, at)]
    for _ in range(stays):
        path.append((name, path[-1][1] + 8, path[-1][2] + T))
    for j in range(1, switches + 1):
        step = target
        if j < switches:
            offset = (path[-1][2] + way / switches - T / 8) % T
            q = int(offset // (T / 8))
            step = f"r{len(trains)}"
            trains[step] = (q, T / 8 + offset - q * T / 8)
        found = [x for x in successors(T, spans, pulse, trains, path[-1]) if x[0] == step]
        if not found:
            sr.fail(f"edge plan at {1e-6 / T:.0f} MHz: a bridge to {target} left the switch window")
        path.append(found[0])
    return path


def lead(T, delay):
    """Eighths m by which a source phase leads its target, so that a line of
    m T/8 + DELAY is at least MIN_DELAY."""
    m = 0
    while m * T / 8 + delay < MIN_DELAY:
        m += 1
    return m


def finish(kind, T, pulse, trains, states, m, edge_of):
    edges = [dict(edge_of(s), time=s["time"]) for s in states if s["fire"]]
    return {"kind": kind, "trains": trains, "states": states, "edges": edges, "m": m, "pulse": pulse,
            "length": states[-1]["time"] - states[0]["time"] + T + pulse + WINDOW_EXTRA}


def sweep_plan(T, spans, ref_delay, cal):
    """16 edges at the centre of every eighth of two cycles, then a probe just
    before the rise of each phase. An edge on phase k follows phase k - m
    through a line of m T/8 + T/16 less the reference driver's delay as the
    search estimated it; a probe through one of the calibrated spacing less the
    calibrated delay and SHIFT. Trains half an eighth later serve only as
    waits, so that the program can step by odd eighths when a cycle is short."""
    m = lead(T, T / 16 - ref_delay)
    delay = m * T / 8 + T / 16 - ref_delay
    trains = {f"p{p}": (p, delay) for p in range(8)}
    trains.update({f"w{p}": (p, delay + T / 16) for p in range(8)})
    m_probe = max(1, lead(T, -max(cal["delay"].values()) - SHIFT - PROBE_ROOM))
    for k in range(8):
        p = (k - m_probe) % 8
        spacing = ((cal["offset"][k] - cal["offset"][p]) % 1) * T
        trains[f"k{k}"] = (p, spacing - cal["delay"][p] - SHIFT)
    pulse = pulse_width(spans, ref_delay)
    groups = [("c", 16, lambda name, P: (P + m) % 16 if name[0] == "p" else None),
              ("b", 8, lambda name, P: int(name[1]) if name[0] == "k" else None)]
    states = program(T, spans, pulse, trains, groups)

    def edge_of(s):
        if s["tag"] == "b":
            k = int(s["train"][1])
            return {"phase": k, "source": (k - m_probe) % 8, "line": s["train"], "sign": -1,
                    "delay": trains[s["train"]][1], "probe": True}
        p = s["P"] % 8
        return {"phase": (p + m) % 8, "source": p, "line": s["train"], "sign": 0, "delay": delay,
                "probe": False}
    return finish("sweep", T, pulse, trains, states, m, edge_of)


def boundary_plan(T, spans, probes, trains_a, pulse):
    """16 edges, SHIFT before (e) and after (l) the rise of each phase. Each
    follows the line of its phase's probe in the sweep run, corrected by where
    that probe landed, so that ref itself lands there."""
    trains = {}
    for k in range(8):
        p, delay = trains_a[f"k{k}"]
        for tag, sign in (("e", -1), ("l", 1)):
            trains[f"k{k}{tag}"] = (p, delay + sign * SHIFT - probes[k])
    if min(d for _, d in trains.values()) <= 0:
        sr.fail(f"boundary plan: a line delay of {min(d for _, d in trains.values()) * 1e12:.1f} ps")
    wait = float(np.median([d for _, d in trains.values()])) + T / 16
    trains.update({f"w{p}": (p, wait) for p in range(8)})
    groups = [(tag, 8, lambda name, P, tag=tag: int(name[1]) if name[0] == "k" and name[2] == tag else None)
              for tag in ("e", "l")]
    states = program(T, spans, pulse, trains, groups)

    def edge_of(s):
        k = int(s["train"][1])
        return {"phase": k, "source": trains[s["train"]][0], "line": s["train"],
                "sign": -1 if s["train"][2] == "e" else 1, "delay": trains[s["train"]][1], "probe": False}
    return finish("boundary", T, pulse, trains, states, None, edge_of)


def hold_plan(plan):
    """The hold edge: PLAN up to its first fire, held HOLD high."""
    first = next(j for j, s in enumerate(plan["states"]) if s["fire"])
    states = [dict(s) for s in plan["states"][:first + 1]]
    edges = [dict(plan["edges"][0])]
    T = plan["T"]
    return dict(plan, kind="hold", states=states, edges=edges,
                length=states[-1]["time"] - states[0]["time"] + T + plan["pulse"] + WINDOW_EXTRA)


# ---------------------------------------------------------------- one long run
def schedule(configs, plans, hold, settle):
    """Windows of one run: each configuration after its settling, and the hold
    edge after the configuration HOLD_AFTER when HOLD is set."""
    T0 = 1 / configs[0][2]
    t_rst = 3e-9 + 2 * T0
    t_free = t_rst + (settle + 1) * T0
    windows, segments = [], []
    for index, ((name, code, freq), plan) in enumerate(zip(configs, plans)):
        T = 1 / freq
        if windows:
            segments.append((t_free, code))
            start = t_free + settle * T + SETTLE_EXTRA
        else:
            segments.append((0.0, code))
            start = t_free
        w = dict(plan, a=start, b=start + plan["length"], T=T, name=name, code=code, config=index)
        windows.append(w)
        t_free = w["b"] + 0.2e-9
        if hold and (name, code[1]) == HOLD_AFTER:
            held = hold_plan(w)
            start = w["b"] + 1e-9
            held.update(a=start, b=start + held["length"], release=start + held["length"] + HOLD)
            windows.append(held)
            t_free = held["release"] + HOLD + 1e-9
    # one more cycle, so that the last edge lies between two rises of ph0
    end = t_free + windows[-1]["T"] + 0.5e-9
    if windows[-1]["kind"] == "hold":
        # stop once the power window is past: the hold edge lands before b
        end = windows[-1]["b"] + 2 * HOLD + 0.5e-9
    return windows, segments, t_rst, end


def generator_lines(windows, vdd):
    """Lines, pulse trains, the counter and the selection of every window's
    trains, which make refin."""
    lines = [f"Ec{p} c{p} 0 ph{p} 0 1" for p in range(8)]

    def per_window(value, default=0.0):
        points = [(0, default)]
        for w in windows:
            t = w["a"] - 0.5e-9
            points += [(t, points[-1][1]), (t + EDGE, value(w))]
        return points

    # pulse trains: a tap delayed by a matched lossless line (an exact delay),
    # less the same tap a pulse width later. Only the trains that a window's
    # program visits get lines, because every line adds five equations. The
    # difference is a linear source, so it adds no work at each iteration. It
    # dips to -1 as the tap falls, which the counter's clocks and the
    # first-train check read as low.
    made = {}
    for w in windows:
        nodes = {}
        visited = {st["train"] for st in w["states"]}
        for name, (p, delay) in w["trains"].items():
            if name not in visited:
                continue
            key = (w["config"], "sweep" if w["kind"] == "hold" else w["kind"], name)
            if key not in made:
                n = len(made)
                made[key] = f"t{n}"
                lines += [f"Tl{n} c{p} 0 l{n} 0 Z0=50 TD={delay:.6e} rel=10 abs=10", f"Rl{n} l{n} 0 50",
                          f"Tm{n} c{p} 0 m{n} 0 Z0=50 TD={delay + w['pulse']:.6e} rel=10 abs=10",
                          f"Rm{n} m{n} 0 50",
                          f"Gt{n} 0 t{n} l{n} m{n} {1 / vdd:.6g}", f"Rt{n} t{n} 0 1"]
            nodes[name] = made[key]
        w["train_nodes"] = nodes

    # window selectors and the counter's clear between windows
    clear = [(0, 1)]
    for i, w in enumerate(windows):
        lines.append(pwl(f"lw{i}", f"lw{i}", per_window(lambda w2, w=w: 1.0 if w2 is w else 0.0)))
        clear += [(w["a"] - 0.3e-9, 1), (w["a"] - 0.3e-9 + EDGE, 0),
                  (w["b"] + 0.1e-9, 0), (w["b"] + 0.1e-9 + EDGE, 1)]
    lines.append(pwl("crst", "crst", clear))

    # the counter leaves its clear only while the first train is low, so that
    # it never steps on part of a pulse
    first = " + ".join(f"v(lw{i})*v({w['train_nodes'][w['states'][0]['train']]})"
                       for i, w in enumerate(windows))
    lines += [f"Bfirst first 0 V = {{{first}}}",
              "Bready_set ready_set 0 V = {rg_sg(0.5-v(crst))*rg_sg(0.1-v(first))}",
              f"Xready one ready_set crst ready 0 tdc_latch vdd=1", "Vone one 0 1",
              "Bstop stop 0 V = {1-v(ready)}",
              "Xcount clkm clks stop s 0 tdc_counter"]

    # state decode: a step, which moves only with the slave, once the pulse
    # has fallen below 30 %
    for k in range(max(len(w["states"]) for w in windows)):
        lines.append(f"Be{k} e{k} 0 V = {{abs(v(s)-{k}) < 0.5 ? 1 : 0}}")

    # each window's own sums first, so that no source depends on every train.
    # refin is shaped after the selection, from the selected train's two
    # lines, so it keeps the tap's own edge and never dips.
    for i, w in enumerate(windows):
        nodes = [w["train_nodes"][st["train"]][1:] for st in w["states"]]
        fired = [(k, n) for k, (n, st) in enumerate(zip(nodes, w["states"])) if st["fire"]]
        steps = " + ".join(f"v(e{k})*v(t{n})" for k, n in enumerate(nodes))
        starts = " + ".join(f"v(e{k})*v(l{n})" for k, n in fired)
        ends = " + ".join(f"v(e{k})*v(m{n})" for k, n in fired)
        lines += [f"Bck{i} ck{i} 0 V = {{{steps}}}", f"Bfl{i} fl{i} 0 V = {{{starts}}}",
                  f"Bfm{i} fm{i} 0 V = {{{ends}}}"]

    def selected(node):
        return " + ".join(f"v(lw{i})*v({node}{i})" for i in range(len(windows)))

    lines += ["Bclkn clkn 0 V = {" + selected("ck") + "}",
              "Bclkm clkm 0 V = {rg_sg(v(clkn)-0.7)}",
              "Bclks clks 0 V = {rg_sg(0.3-v(clkn))}",
              "Bfl fl 0 V = {" + selected("fl") + "}",
              "Bfm fm 0 V = {" + selected("fm") + "}",
              f"Bfire fire 0 V = {{min(max(v(fl)/{vdd},0),1)*(1-min(max(v(fm)/{vdd},0),1))}}"]

    # hold edge: a latch keeps refin high until the window's release time
    release = [(0, 0)]
    for w in windows:
        if w["kind"] == "hold":
            release += [(w["a"] - 0.5e-9, 0), (w["a"] - 0.5e-9 + EDGE, 1),
                        (w["release"], 1), (w["release"] + EDGE, 0)]
    lines += [pwl("hold_en", "hold_en", release),
              "Bhold_rst hold_rst 0 V = {1-v(hold_en)}",
              f"Xhold hold_en refin hold_rst held 0 tdc_latch vdd={vdd}",
              f"Brefin refin 0 V = {{{vdd}*max(v(fire), v(held)*v(hold_en))}}"]
    return lines


def long_run(run, configs, plans, vdd, hold):
    """One transient over every configuration; returns (t, waveforms, windows)."""
    windows, segments, t_rst, t_end = schedule(configs, plans, hold, SETTLE_CYCLES[run])
    tmax = min(min(w["T"] for w in windows) / STEPS_PER_CYCLE, TMAX)
    netlist = sr.env("NETLIST")
    lines = [sr.deck_head(f"tdc_sweep {run}: dco, prediv, tdc and quad",
                          [BENCH / "tdc" / "refgen.spice", BENCH / "tdc" / "refdrive.spice"]),
             "*---- Options", f".options method=trap reltol={RELTOL:g} klu {OPTIONS}",
             "*---- Sources",
             f"Vdco vdd_dco 0 {vdd}", f"Vpre vdd_pre 0 {vdd}", f"Vtdc vdd_tdc 0 {vdd}",
             f"Vquad vdd_quad 0 {vdd}", f"Vref vdd_ref 0 {vdd}",
             pwl("en", "en", [(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, vdd)]),
             pwl("qen", "quad_en", [(0, 0), (0.1e-9, 0), (0.1e-9 + EDGE, vdd)]),
             pwl("ini", "ini", [(0, 1), (0.3e-9, 1), (0.35e-9, 0)]),
             pwl("rst_en", "rst_en", [(0, 0), (t_rst, 0), (t_rst + EDGE, 1)])]
    lines += code_sources(segments, vdd)
    # Start the operating point from the ring's stop state. Where it still
    # does not solve directly (ff_cold), step the sources and not gmin: true
    # gmin stepping reported success there with every node near mid-supply.
    lines += [".nodeset " + " ".join(f"v(ph{k})={0 if k < 4 else vdd:g}" for k in range(8)),
              ".options gminsteps=0"]
    lines += ["*---- Edge generator"] + generator_lines(windows, vdd)
    # refbuf's Schmitt stage inverts, so its driver stages take refin inverted
    lines += [f"Xrst ph1 ph2 ini rst_en rst_n 0 tdc_rstgen vdd={vdd}",
              f"Bx x 0 V = {{{vdd} - v(refin)}}", "Xdrv x ref vdd_ref 0 tdc_refdrive"]
    lines += ["*---- DUT",
              "Xdco " + " ".join(PORTS_DCO) + " vdd_dco 0 dco",
              "Xpre ph0 ph4 rst_n " + " ".join(A + B) + " vdd_pre 0 prediv",
              "Xtdc ref " + " ".join(PH + A + B + Q) + " vdd_tdc 0 tdc"]
    lines += quad_instance(netlist) + top_loads()
    names = PH + ["ref", "refin", "rst_n"] + A + Q
    vectors = [f"v({n})" for n in names] + ["i(Vpre)", "i(Vtdc)", "i(Vdco)"]
    lines += ["*---- Control", ".control",
              f"tran {tmax:.3e} {t_end:.6e} 0 {tmax:.3e}",
              f"wrdata {run}.dat " + " ".join(vectors), "rusage all", ".endc"]
    note(f"{run}: {len(windows)} windows, {t_end * 1e9:.0f} ns simulated, step at most "
         f"{tmax * 1e12:.0f} ps")
    started = time.time()
    sr.run(run, "\n".join(lines) + "\n", minutes=RUN_MINUTES)
    note(f"{run}: ngspice took {time.time() - started:.0f} s")
    t, v = sr.read_wrdata(Path(sr.env("DIR")) / f"{run}.dat", len(vectors))
    d = dict(zip(names + ["ipre", "itdc", "idco"], v))
    stop_state(d, vdd, run)
    return t, d, windows


def stop_state(d, vdd, run):
    """The run must start from the ring's stop state: taps 0-3 low, 4-7 high, ref low."""
    low = [f"ph{k}" for k in range(4)] + ["ref"]
    high = [f"ph{k}" for k in range(4, 8)]
    off = [n for n in low if d[n][0] > 0.1 * vdd] + [n for n in high if d[n][0] < 0.9 * vdd]
    note(f"{run}: operating point with ph0 {d['ph0'][0]:.3g} V, ph4 {d['ph4'][0]:.3g} V, "
         f"{-d['idco'][0] * 1e6:.3g} uA in the DCO's supply")
    if off:
        sr.fail(f"{run}: the run started from a false operating point ({', '.join(off)} "
                f"not at the stop state's rail, {-d['idco'][0] * 1e3:.3g} mA in the DCO's supply)")


# ---------------------------------------------------------------- judging
def reset_release(t, d, vdd):
    """Time rst_n rose; it must rise once, at least T/8 from any rise of ph0 or ph4."""
    release = rising(t, d["rst_n"], vdd)
    if len(release) != 1:
        sr.fail(f"rst_n rose {len(release)} times")
    r0, r4 = rising(t, d["ph0"], vdd), rising(t, d["ph4"], vdd)
    if len(r0) < 3 or not len(r4):
        sr.fail("the ring did not run before the reset release")
    gap = min(np.min(np.abs(r0 - release[0])), np.min(np.abs(r4 - release[0])))
    if gap < float(np.median(np.diff(r0[:8]))) / 8:
        sr.fail(f"rst_n rose {gap * 1e12:.0f} ps from a rise of ph0 or ph4 (less than T/8)")
    return release[0]


def phi_true(r0, t):
    """8 n + 8 x: n rises of ph0 since the reset release before T, x the fraction
    of the current ph0 cycle at T."""
    n = np.searchsorted(r0, t, side="right")
    if n == 0 or n >= len(r0):
        sr.fail(f"the ref edge at {t * 1e9:.3f} ns lies outside the counted cycles")
    return 8 * n + 8 * (t - r0[n - 1]) / (r0[n] - r0[n - 1])


def word_at(t, d, at, vdd):
    return sum(1 << k for k, n in enumerate(Q) if np.interp(at, t, d[n]) > vdd / 2)


def phi_taps(cross, r0, t):
    """8 n + k: n rises of ph0 since the reset release up to T, k the tap that
    rose last before T."""
    n = np.searchsorted(r0, t, side="right")
    if n == 0 or n >= len(r0):
        sr.fail(f"the ref edge at {t * 1e9:.3f} ns lies outside the counted cycles")
    period = r0[n] - r0[n - 1]
    last = {k: c[c <= t] for k, c in cross.items()}
    for k, c in last.items():
        if not len(c) or c[-1] < t - 1.25 * period:
            sr.fail(f"ph{k} did not rise in the cycle before the ref edge at {t * 1e9:.3f} ns")
    k = max(last, key=lambda k: last[k][-1])
    return 8 * n + k


def phase_error(word, true):
    """Decoded Phi less floor(Phi_true), wrapped to -256..255 (eighths, mod 512)."""
    return (decode(word)[2] - math.floor(true) % 512 + 256) % 512 - 256


def edge_10_90(t, v, at, vdd):
    """10-90 % time of the rising edge of V that crosses VDD/2 at AT."""
    m = (t > at - 0.5e-9) & (t < at + 0.5e-9)
    tt, vv = t[m], v[m]
    lo = sr.crossings(tt, vv, 0.1 * vdd, rising=True)
    hi = sr.crossings(tt, vv, 0.9 * vdd, rising=True)
    lo, hi = lo[lo <= at], hi[hi >= at]
    if not len(lo) or not len(hi):
        sr.fail(f"the ref edge at {at * 1e9:.3f} ns has no whole 10-90 % rise")
    return hi[0] - lo[-1]


def judge(t, d, windows, vdd):
    """Decode every edge of the run and check that it went where it was planned."""
    half = vdd / 2
    release = reset_release(t, d, vdd)
    cross = {k: rising(t, d[f"ph{k}"], vdd) for k in range(8)}
    r0 = cross[0][cross[0] > release]
    rises = rising(t, d["ref"], vdd)
    falls = crossings(t, d["ref"], half, rising=False)
    q_cross = [sr.crossings(t, d[n], half, r) for n in Q for r in (True, False)]
    q_bit = np.concatenate([np.full(len(c), k // 2) for k, c in enumerate(q_cross)])
    q_cross = np.concatenate(q_cross)
    order = np.argsort(q_cross, kind="stable")
    q_cross, q_bit = q_cross[order], q_bit[order]
    result = {"edges": 0, "errors": 0, "settle": 0.0, "settle_margin": math.inf, "bad": [],
              "boundary": [], "gap": 0.0, "edge_ps": [], "ref_delay": {}, "centre": [],
              "spans": {}, "probe": {},
              "period": {}, "release": release, "latest": None}
    for w in windows:
        found = rises[(rises > w["a"]) & (rises < w["b"] + 1e-9)]
        if len(found) != len(w["edges"]):
            sr.fail(f"{w['name']} code {w['code']}: {len(found)} ref edges in its {w['kind']} window, "
                    f"{len(w['edges'])} planned")
        positions = []
        for edge, at in zip(w["edges"], found):
            if not len(falls[falls > at]):
                sr.fail(f"the ref edge at {at * 1e9:.3f} ns never falls")
            after = rises[rises > at]
            read = (after[0] if len(after) else t[-1]) - READ_BEFORE
            reads = [read]
            if w["kind"] == "hold":
                reads.append(falls[falls > at][0] - READ_BEFORE)
            # boundary edges are judged where they landed against the taps' own rises
            true = phi_taps(cross, r0, at) if w["kind"] == "boundary" else phi_true(r0, at)
            result["edges"] += 1
            if any(abs(phase_error(word_at(t, d, r, vdd), true)) > 1 for r in reads):
                result["errors"] += 1
                result["bad"].append((w["name"], w["code"], at, word_at(t, d, read, vdd), true))
            late = np.nonzero((q_cross > at) & (q_cross < read))[0]
            if len(late):
                last = q_cross[late[-1]]
                if last - at > result["settle"]:
                    result["latest"] = (f"q{q_bit[late[-1]]}", w["name"], w["code"], at, read)
                result["settle"] = max(result["settle"], last - at)
                result["settle_margin"] = min(result["settle_margin"], read - last)
            if w["kind"] == "sweep" and edge["probe"]:
                k = edge["phase"]
                offset = at - cross[k][np.argmin(np.abs(cross[k] - at))]
                if abs(offset) > w["T"] / 16:
                    sr.fail(f"{w['name']} code {w['code']}: the probe of ph{k} landed "
                            f"{offset * 1e12:+.1f} ps from its rise")
                result["probe"][(w["config"], k)] = offset
            elif w["kind"] == "sweep":
                source = cross[edge["source"]]
                source = source[source <= at - edge["delay"]]
                if not len(source):
                    sr.fail(f"the ref edge at {at * 1e9:.3f} ns has no rise of its source phase")
                key = (w["config"], edge["source"])
                result["ref_delay"].setdefault(key, []).append(at - source[-1] - edge["delay"])
                result["edge_ps"].append(edge_10_90(t, d["ref"], at, vdd) * 1e12)
            if w["kind"] == "sweep" and not edge["probe"]:
                positions.append(true % 16 * 2)
                result["centre"].append((true % 1 - 0.5) * w["T"] / 8)
            elif w["kind"] == "boundary":
                k = edge["phase"]
                offset = at - cross[k][np.argmin(np.abs(cross[k] - at))]
                result["boundary"].append((edge["sign"], offset))
        if w["kind"] == "sweep":
            pos = np.sort(np.array(positions))
            gap = float(np.max(np.diff(np.concatenate([pos, [pos[0] + 32]]))))
            eighths = len({int(p // 2) for p in pos})
            result["gap"] = max(result["gap"], gap)
            if eighths < 16 or gap > SWEEP_GAP:
                sr.fail(f"{w['name']} code {w['code']}: the sweep hit {eighths} of the 16 eighths "
                        f"of two cycles, widest gap {gap:.2f} sixteenths")
        if w["kind"] != "hold":
            cycles = r0[(r0 > w["a"]) & (r0 < w["b"])]
            if len(cycles) < 3:
                sr.fail(f"{w['name']} code {w['code']}: fewer than three ph0 cycles in its window")
            period = (cycles[-1] - cycles[0]) / (len(cycles) - 1)
            result["period"][w["config"]] = period
            measured = [edge_spans(t, d[f"ph{k}"], vdd, w["a"], w["b"], cross[k]) for k in range(8)]
            result["spans"][w["config"]] = tuple(max(x[j] for x in measured) for j in (0, 1))
        else:
            w["t_hold"] = found[0]
    return result


def a_settle(t, d, vdd, t_from):
    """Latest crossing of any A bit after a rise of ph0, as a fraction of that cycle."""
    half = vdd / 2
    r0 = rising(t, d["ph0"], vdd)
    r0 = r0[r0 > t_from]
    cr = np.sort(np.concatenate([sr.crossings(t, d[n], half, r) for n in A for r in (True, False)]))
    worst = 0.0
    for a, b in zip(r0[:-1], r0[1:]):
        c = cr[(cr > a) & (cr < b)]
        if len(c):
            worst = max(worst, (c[-1] - a) / (b - a))
    return worst


def merge(total, result):
    for key in ("edges", "errors"):
        total[key] += result[key]
    if result["latest"] and result["settle"] >= total["settle"]:
        total["latest"] = result["latest"]
    total["settle"] = max(total["settle"], result["settle"])
    total["settle_margin"] = min(total["settle_margin"], result["settle_margin"])
    total["gap"] = max(total["gap"], result["gap"])
    total["boundary"] += result["boundary"]
    total["edge_ps"] += result["edge_ps"]
    for name, code, at, word, true in result["bad"][:8]:
        note(f"{name} code {code}: edge at {at * 1e9:.3f} ns decoded {decode(word)[2]}, "
             f"true {true:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Count errors of the TDC at the corner signoff gives.")
    parser.add_argument("--boundary", action="store_true",
                        help="add the run with edges 5 ps either side of every tap's rise")
    parser.add_argument("--capture", action="store_true",
                        help="judge the words' settling against the logic's capture on ref's fall, "
                             "not against the bench's next edge")
    args = parser.parse_args()
    started = time.time()
    c = sr.corner()
    vdd = c["vdd"]
    write_spiceinit()

    # search the codes
    note(f"corner {c['name']}: searching the DCO codes")
    freqs, driver, spans = search(vdd)
    configs = pick_configs(freqs)
    for name, code, freq in configs:
        note(f"{name}: band {code[0]} fine {code[1]}, about {freq * 1e-6:.0f} MHz")
    note(f"reference driver: about {driver * 1e12:.0f} ps from a tap's edge")

    # sweep edges and the hold edge
    cal = calibrate(vdd, configs)
    note("calibration: the real ref load adds " + ", ".join(f"{c['load'] * 1e12:+.1f}" for c in cal)
         + " ps to the driver's delay")
    plans = [sweep_plan(1 / freq, spans_at(spans, freq), driver, c) for (_, _, freq), c in zip(configs, cal)]
    t, d, windows = long_run("sweep", configs, plans, vdd, hold=True)
    sweep = judge(t, d, windows, vdd)
    a_frac = a_settle(t, d, vdd, sweep["release"])
    hold = next(w for w in windows if w["kind"] == "hold")
    m = (t >= hold["t_hold"] - 0.2e-9) & (t <= hold["t_hold"] + 2 * HOLD - 0.2e-9)
    span = t[m][-1] - t[m][0]
    power = {s: -np.trapezoid(d[s][m], t[m]) * vdd / span for s in ("itdc", "ipre")}
    note(f"sweep: {sweep['edges']} edges, {sweep['errors']} count errors")
    total = {"edges": 0, "errors": 0, "settle": 0.0, "settle_margin": math.inf, "gap": 0.0,
             "boundary": [], "edge_ps": [], "latest": None}
    merge(total, sweep)

    # boundary edges, placed from where the sweep run's probes landed
    if args.boundary:
        plans_b, measured = [], []
        for index, plan in enumerate(plans):
            probes = {k: sweep["probe"][(index, k)] for k in range(8) if (index, k) in sweep["probe"]}
            if len(probes) < 8:
                sr.fail(f"configuration {index}: a phase has no probe")
            T = sweep["period"][index]
            plans_b.append(boundary_plan(T, sweep["spans"][index], probes, plan["trains"], plan["pulse"]))
            measured.append((configs[index][0], configs[index][1], 1 / T))
        t, d, windows_b = long_run("boundary", measured, plans_b, vdd, hold=False)
        boundary = judge(t, d, windows_b, vdd)
        note(f"boundary: {boundary['edges']} edges, {boundary['errors']} count errors")
        merge(total, boundary)

    if total["latest"] is None:
        sr.fail("no output bit moved after any ref edge")
    bit, name, code, at, read = total["latest"]
    note(f"latest settling: {bit}, {total['settle'] * 1e12:.0f} ps after the edge at {at * 1e9:.3f} ns "
         f"({name}, band {code[0]} fine {code[1]}), {(read - at - total['settle']) * 1e12:.0f} ps before "
         f"its read, {(CAPTURE - total['settle']) * 1e9:.2f} ns before the logic's capture")
    # The edges come as close as MIN_SPACING, where the logic captures a word
    # CAPTURE after its edge, so a crossing run may judge settling there.
    if args.capture and CAPTURE - total["settle"] < SETTLE_GUARD:
        sr.fail(f"a word settled {total['settle'] * 1e12:.0f} ps after its edge, less than "
                f"{SETTLE_GUARD * 1e12:.0f} ps before the logic's capture")
    if not args.capture and total["settle_margin"] < SETTLE_GUARD:
        sr.fail(f"a word settled {total['settle_margin'] * 1e12:.0f} ps before it was read, "
                f"less than {SETTLE_GUARD * 1e12:.0f} ps: the edges are too close")
    delays = [x for v in sweep["ref_delay"].values() for x in v]
    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime

    sr.figure("count_errors", total["errors"], "{:.0f}")
    sr.figure("edges_tested", total["edges"], "{:.0f}")
    sr.figure("q_settle_ps", total["settle"] * 1e12, "{:.1f}")
    sr.figure("run_time_s", time.time() - started, "{:.0f}")
    sr.figure("cpu_time_s", cpu, "{:.0f}")
    sr.figure("tdc_power_uw", power["itdc"] * 1e6, "{:.1f}")
    sr.figure("prediv_power_uw", power["ipre"] * 1e6, "{:.1f}")
    sr.figure("ref_edge_ps_median", float(np.median(total["edge_ps"])), "{:.1f}")
    sr.figure("ref_edge_ps_max", max(total["edge_ps"]), "{:.1f}")
    sr.figure("ref_delay_ps_min", min(delays) * 1e12, "{:.1f}")
    sr.figure("ref_delay_ps_max", max(delays) * 1e12, "{:.1f}")
    if args.boundary:
        shift = max(abs(boundary["period"][i] / sweep["period"][i] - 1) for i in boundary["period"])
        sr.figure("boundary_period_shift_pct", shift * 100, "{:.3f}")
        for side, sign in (("early", -1), ("late", 1)):
            landed = [abs(o) for _, o in boundary["boundary"] if sign * o > 0]
            for within in (5, 10):
                sr.figure(f"boundary_{side}_within_{within}ps", sum(o <= within * 1e-12 for o in landed),
                          "{:.0f}")
    sr.figure("probe_offset_ps_min", min(sweep["probe"].values()) * 1e12, "{:.1f}")
    sr.figure("probe_offset_ps_max", max(sweep["probe"].values()) * 1e12, "{:.1f}")
    sr.figure("q_read_margin_ps_min", total["settle_margin"] * 1e12, "{:.0f}")
    if args.capture:
        sr.figure("q_capture_margin_ps_min", (CAPTURE - total["settle"]) * 1e12, "{:.0f}")
    sr.figure("a_settle_frac_max", a_frac, "{:.3f}")
    sr.figure("sweep_gap_16ths_max", total["gap"], "{:.2f}")
    sr.figure("sweep_off_centre_ps_min", min(sweep["centre"]) * 1e12, "{:.1f}")
    sr.figure("sweep_off_centre_ps_max", max(sweep["centre"]) * 1e12, "{:.1f}")
    for index, (name, code, _) in enumerate(configs):
        sr.figure(f"fmhz_{name}_b{code[0]}_f{code[1]}", 1e-6 / sweep["period"][index], "{:.1f}")


if __name__ == "__main__":
    main()
