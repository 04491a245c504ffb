"""Results table of the README, from one sign-off run.

    python3 doc/results.py RUN_FOLDER LABEL > build/results.md

RUN_FOLDER is a `signoff run` folder (`make test` keeps a copy in
build/results); LABEL names the run. The table and the paragraphs on random
jitter and on the model against transistors after it are generated: paste them into the README between its markers,
never edit them there. A figure that the paragraph needs and the run does not
hold stops the script with an error.
"""
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]

# What each bench's figures rest on: quad is drawn and simulated as extracted,
# every other block as its schematic with wire loads
SOURCE = {
    "supply_track": "schematic",
    "tdc_sweep": "schematic, quad extracted",
    "quad_mc": "extracted",
    "quad_gate": "extracted quad, schematic POR",
    "codereg_skew": "schematic",
    "ref_edge": "schematic",
    "por_ramp": "schematic",
    "blocks": "schematic",
    "fine_loop": "RTL and model of one band, fitted to a schematic DCO run",
    "loop": "schematic, quad extracted, and RTL",
    "logic_tests": "RTL and model",
    "logic_flow": "routed logic (stock OpenROAD flow, sky130hd)",
    "quad": "drawn layout, bounding box",
}
LOOP_SOURCE = {
    "freq_error": "behavioural blocks fitted at the corner, RTL (run 1)",
    "model_agreement": "model against run 1",
    "power": "schematic, quad extracted, and RTL (run 2)",
}

# The blocks bench measures the DCO and also runs the model on its fit. A row of
# that bench is the model's when the model's own figures.json in the run holds it.
MODEL_BENCH = "blocks"
MODEL_SOURCE = "model fitted to schematic runs, quad extracted"

JITTER_ROW = "period_jitter"
AGREEMENT_ROW = "model_agreement"
JITTER_CORNER = "tt"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class ResultsError(Exception):
    """The run does not hold what the README's results need."""


def rows():
    limits = tomllib.loads((ROOT / "signoff/troughtrack.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/troughtrack.toml").read_text())
    return limits.get("spec", []) + config.get("spec", [])


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']}–{row['max']}"
    elif "min" in row:
        text = f"≥ {row['min']}"
    elif "max" in row:
        text = f"≤ {row['max']}"
    else:
        text = "figure only"
    return f"{text} {unit}".strip()


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise ResultsError(f"{path} is missing")
    values = {}
    with open(path) as handle:
        for item in csv.DictReader(handle):
            values.setdefault(item["row"], []).append(item)
    return values


def model_figures(folder):
    """Names of the model's figures, from every run of the blocks bench that wrote them."""
    names = set()
    for path in sorted((folder / "spec" / MODEL_BENCH).glob("*/model/figures.json")):
        try:
            names |= set(json.loads(path.read_text()))
        except json.JSONDecodeError as error:
            raise ResultsError(f"{path}: {error}") from None
    return names


def table(folder, label, values):
    lines = [f"Run: {label}.", "",
             "| row | limit | tt | ss_hot | ff_cold | other | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    model = None
    for row in rows():
        name = row["name"]
        bench, _, quantity = row["figure"].rpartition(".")
        found = values.get(name, [])

        # Take the row's bench from the configuration, since the run's tables do not name it
        measured = [item for item in found if not item["where"].startswith("the bounding box")]
        if measured and not (folder / "spec" / bench).is_dir():
            raise ResultsError(f"row {name} has figures, but the run holds no folder of its bench {bench}: "
                               "the run was made with another configuration")

        by_corner, qualifiers = {}, set()
        for item in found:
            if item["where"].startswith("the bounding box"):
                by_corner.setdefault("drawn", []).append(float(item["value"]))
                continue
            corner, _, rest = item["where"].replace(",", " ").partition(" ")
            by_corner.setdefault(corner, []).append(float(item["value"]))
            if rest.replace("sample", "").strip(" 0123456789"):
                qualifiers.add(" ".join(w for w in rest.split() if not w.isdigit() and w != "sample")
                               if "sample" in rest and "3sigma" not in rest else rest.strip())
        cells = []
        for corner in CORNERS:
            got = by_corner.pop(corner, [])
            cells.append("–" if not got else
                         f"{min(got):.4g}" if len(got) == 1 else f"{min(got):.4g}…{max(got):.4g}")
        other = "; ".join(f"{where} {min(v):.4g}" + (f"…{max(v):.4g}" if len(v) > 1 else "")
                          for where, v in sorted(by_corner.items()))

        if bench == MODEL_BENCH and name not in LOOP_SOURCE:
            if model is None:
                model = model_figures(folder)
                if not model:
                    raise ResultsError(f"the run holds no model/figures.json of bench {MODEL_BENCH}, "
                                       "so its model rows cannot be told from its measured ones")
            source = MODEL_SOURCE if quantity in model else SOURCE[MODEL_BENCH]
        else:
            source = LOOP_SOURCE.get(name, SOURCE.get(bench, bench))
        if row.get("samples"):
            source += f", {row['samples']} fixed-seed mismatch samples"
        if qualifiers:
            source += "; " + ", ".join(sorted(qualifiers))

        numbers = [float(item["value"]) for item in found]
        if not numbers:
            status = "not measured"
        elif "min" not in row and "max" not in row:
            status = "reported"
        elif all(row.get("min", -float("inf")) <= v <= row.get("max", float("inf")) for v in numbers):
            status = "met"
        else:
            status = "missed"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| `{name}`{stretch} | {limit(row)} | " + " | ".join(cells) +
                     f" | {other or ''} | {source} | {status} |")
    return lines


def bench_figures(folder, bench, corner):
    """The figures that one bench printed at one corner, as signoff read them."""
    log = folder / "spec" / bench / corner / "command.log"
    if not log.exists():
        raise ResultsError(f"{log} is missing: the run holds no {bench} figures at {corner}")
    figures = {}
    for name, text in FIGURE.findall(log.read_text(errors="replace")):
        try:
            figures[name] = float(text)
        except ValueError:
            raise ResultsError(f"{log}: {name} = {text} is not a number") from None
    return figures


def jitter_paragraph(folder, values):
    """The random-jitter paragraph, from the blocks bench's figures at tt."""
    figures = bench_figures(folder, MODEL_BENCH, JITTER_CORNER)

    def get(name):
        if name not in figures or not math.isfinite(figures[name]):
            raise ResultsError(f"{MODEL_BENCH} at {JITTER_CORNER} printed no {name}")
        return figures[name]

    total = get("period_jitter_ps")
    model = get("model_period_jitter_model_ps")
    divider = get("model_period_jitter_divider_ps")

    # Check that the run made the row as the paragraph states it
    row = [float(item["value"]) for item in values.get(JITTER_ROW, [])
           if item["where"].replace(",", " ").partition(" ")[0] == JITTER_CORNER]
    if len(row) != 1 or not math.isclose(row[0], total, rel_tol=1e-6):
        raise ResultsError(f"row {JITTER_ROW} at {JITTER_CORNER} in values.csv ({row}) is not "
                           f"the blocks bench's period_jitter_ps ({total:g})")
    if not math.isclose(math.hypot(model, divider), total, rel_tol=1e-4):
        raise ResultsError(f"period_jitter_ps ({total:g}) is not the quadrature sum of the model's "
                           f"{model:g} ps and the divider's {divider:g} ps: the row is made another way")
    if not math.isclose(get("jitter_divider_period_rms_ps"), divider, rel_tol=1e-3, abs_tol=1e-4):
        raise ResultsError("the divider's part of the row is not the bench's jitter_divider_period_rms_ps")

    def ps(name):
        return f"{get(name):.3g} ps"

    text = (
        "Random jitter is an estimate: ngspice has no periodic noise analysis and "
        "its devices are silent in transient, so the blocks bench takes the ring's "
        "and the divider's noise from `.noise` at their bias points and their "
        "impulse sensitivity from charge kicks in a transient, at tt. The jitter of "
        "a noiseless run is never given as random jitter. "
        f"In this run the row `{JITTER_ROW}` is {total:.4g} ps at tt, the quadrature sum of "
        f"two parts: the period jitter of CLK_I in the model ({model:.3g} ps) and "
        f"the divider with its output buffers ({divider:.3g} ps). "
        "The model places the ring's white period jitter on every DCO edge "
        f"({ps('jitter_dco_period_rms_ps')} a cycle at {get('jitter_f_mhz'):.0f} MHz, "
        f"{ps('jitter_dco_4_cycles_rms_ps')} over the four DCO cycles of an output period), "
        "and its edges also carry the delta-sigma dither with the integrator's "
        "wander, the TDC's quantisation through Kp and the code register's skew "
        "at the fine code's major carry. "
        "Taken one at a time on the same edges, these parts are "
        f"{ps('model_period_jitter_random_estimate_ps')} (ring), "
        f"{ps('model_period_jitter_dither_ps')} (dither), "
        f"{ps('model_period_jitter_tdc_kp_ps')} (TDC through Kp) and "
        f"{ps('model_period_jitter_carry_ps')} (carry, "
        f"{get('model_carry_crossings'):.0f} crossings of the carry), and they are shown "
        "for review only: the row takes the model's own edges, not a sum of its parts. "
        "The ring's flicker noise is not in the model. Its bound over four DCO "
        f"cycles is {ps('jitter_flicker_4_cycles_rms_ps')}. "
        "With the lock code moved onto the 511/512 carry the row would read "
        f"{ps('model_period_jitter_on_carry_ps')}, of which the carry part is "
        f"{ps('model_period_jitter_carry_on_carry_ps')}."
    )
    return textwrap.fill(text, width=78, break_on_hyphens=False)


def agreement_paragraph(folder, values):
    """The model against transistors: the row and the ten transistor cycles, at each corner."""
    settling, largest, rms = [], [], []
    for corner in CORNERS:
        figures = bench_figures(folder, "loop", corner)
        for name in ("settling_mismatch_pct", "pair_model_mismatch_pct", "pair_model_mismatch_rms_pct"):
            if name not in figures or not math.isfinite(figures[name]):
                raise ResultsError(f"loop at {corner} printed no {name}")
        row = [float(item["value"]) for item in values.get(AGREEMENT_ROW, [])
               if item["where"].replace(",", " ").partition(" ")[0] == corner]
        if len(row) != 1 or not math.isclose(row[0], figures["settling_mismatch_pct"], rel_tol=1e-6):
            raise ResultsError(f"row {AGREEMENT_ROW} at {corner} in values.csv ({row}) is not the loop "
                               f"bench's settling_mismatch_pct ({figures['settling_mismatch_pct']:g})")
        settling.append(figures["settling_mismatch_pct"])
        largest.append(figures["pair_model_mismatch_pct"])
        rms.append(figures["pair_model_mismatch_rms_pct"])

    def three(numbers):
        return ", ".join(f"{v:.3g} %" for v in numbers)

    text = (
        f"The row `{AGREEMENT_ROW}` compares the model's settling time with that of "
        "run 1, whose blocks are behavioural and fitted to the same DCO "
        f"measurement ({three(settling)} at {', '.join(CORNERS)}), so it cannot show "
        "the model's own error against transistors. The loop bench therefore also "
        "runs the model from the code and offset at which run 2's ten transistor "
        "cycles start, with the same gains and switch edge, and compares the two "
        "responses cycle by cycle, in % of the start offset: the largest "
        f"difference is {three(largest)} and the rms {three(rms)} at the same corners."
    )
    return textwrap.fill(text, width=78, break_on_hyphens=False)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, label = Path(sys.argv[1]), sys.argv[2]
    try:
        values = read_values(folder)
        lines = table(folder, label, values)
        paragraphs = [jitter_paragraph(folder, values), agreement_paragraph(folder, values)]
    except ResultsError as error:
        sys.exit(f"results: {error}")
    print("\n".join(lines))
    for paragraph in paragraphs:
        print()
        print(paragraph)


if __name__ == "__main__":
    main()
