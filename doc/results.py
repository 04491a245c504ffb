"""Results table of the README, from one sign-off run.

    python3 doc/results.py RUN_FOLDER LABEL > build/results.md

RUN_FOLDER is a `signoff run` folder (`make test` keeps a copy in
build/results); LABEL names the run. The table is generated: paste it into the
README between its markers, never edit it there.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ff_cold"]

# What each bench's figures rest on: quad is drawn and simulated as extracted,
# every other block as its schematic with wire loads
SOURCE = {
    "dco_tune": "schematic",
    "supply_track": "schematic",
    "tdc_sweep": "schematic, quad extracted",
    "quad_mc": "extracted",
    "quad_gate": "extracted quad, schematic POR",
    "codereg_skew": "schematic",
    "ref_edge": "schematic",
    "por_ramp": "schematic",
    "blocks": "model fitted to schematic runs, quad extracted",
    "fine_loop": "RTL and model of one band, fitted to a schematic DCO run",
    "loop": "schematic, quad extracted, and RTL",
    "logic_tests": "RTL and model",
    "quad": "drawn layout, bounding box",
}
LOOP_SOURCE = {
    "freq_error": "behavioural blocks fitted at the corner, RTL (run 1)",
    "model_agreement": "model against run 1",
    "power": "schematic, quad extracted, and RTL (run 2)",
}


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


def main():
    folder, label = Path(sys.argv[1]), sys.argv[2]
    values = {}
    with open(folder / "spec" / "values.csv") as handle:
        for item in csv.DictReader(handle):
            values.setdefault(item["row"], []).append(item)

    print(f"Run: {label}.\n")
    print("| row | limit | tt | ss_hot | ff_cold | other | source | status |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = values.get(name, [])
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
        print(f"| `{name}`{stretch} | {limit(row)} | " + " | ".join(cells) +
              f" | {other or ''} | {source} | {status} |")


if __name__ == "__main__":
    main()
