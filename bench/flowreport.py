"""Figures of the routed logic from the tools' reports"""
import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# Slacks beyond this are OpenSTA's "no path" (1e30) or a unit slip
SLACK_BOUND_NS = 1000.0
PHYSICAL_ONLY = re.compile(r"__(fill|tapvpwrvgnd|decap|lpflow_decapkapwr)_\d+$")


# Every reader raises this on a missing, empty or garbled report, or a value
# out of range, so the bench never prints a figure that a tool did not make.
class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"empty report {path}")
    return text


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def keyed_values(path, keys):
    """Lines 'key value' of a report written by the bench's own Tcl; each key exactly once."""
    text = read_text(path)
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in keys:
            if parts[0] in found:
                raise ReportError(f"{path}: {parts[0]} given twice")
            found[parts[0]] = number(parts[1], f"{path}: {parts[0]}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return found


# Timing

def corner_slacks(path):
    """Setup and hold slack (ns) of one corner's STA session, every loaded net with parasitics."""
    slacks = keyed_values(path, ("setup_slack_ns", "hold_slack_ns", "unannotated_loaded_nets"))
    bare = slacks.pop("unannotated_loaded_nets")
    if bare != 0:
        raise ReportError(f"{path}: {bare:g} loaded nets have no parasitics")
    for key, value in slacks.items():
        if abs(value) > SLACK_BOUND_NS:
            raise ReportError(f"{path}: {key} {value:g} ns means no path was timed")
    return slacks


def worst_slacks(paths):
    """The least setup and the least hold slack over the corners' reports."""
    if not paths:
        raise ReportError("no corner's timing report given")
    reports = [corner_slacks(path) for path in paths]
    return {key: min(report[key] for report in reports) for key in ("setup_slack_ns", "hold_slack_ns")}


def timed_paths(folder):
    """The paths that the constraints must reach are timed, and check_setup
    finds nothing unclocked or unconstrained."""
    folder = Path(folder)
    for name, needs in (("half_in.rpt", "clocked by ref_clk')"), ("half_out.rpt", "clocked by ref_clk')"),
                        ("code.rpt", "output port clocked by ref_clk")):
        text = read_text(folder / name)
        if not re.search(r"^\s*\S+\s+slack \((MET|VIOLATED)\)", text, re.M) or needs not in text:
            raise ReportError(f"{folder / name}: the path is not timed")
    path = folder / "check_setup.rpt"
    if not path.is_file():
        raise ReportError(f"no report {path}")
    text = path.read_text().strip()
    if text:
        raise ReportError(f"{path}: {text.splitlines()[0]}")


def total_power_mw(path):
    """Total power (mW) from OpenSTA's report_power."""
    text = read_text(path)
    matches = re.findall(r"^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%?\s*$", text, re.M)
    if len(matches) != 1:
        raise ReportError(f"{path}: expected one Total line in report_power, found {len(matches)}")
    watts = number(matches[0][3], f"{path}: total power")
    if not 0 < watts < 1:
        raise ReportError(f"{path}: total power {watts:g} W is out of range")
    return 1e3 * watts


def cocotb_case(path, test):
    """The one result of a cocotb test in its results.xml; a failure, a skip or no result fails."""
    text = read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a results file ({error})") from None
    cases = [case for case in root.iter("testcase") if case.get("name") == test]
    if len(cases) != 1:
        raise ReportError(f"{path}: {len(cases)} results for {test}")
    for outcome in ("failure", "error", "skipped"):
        found = cases[0].find(outcome)
        if found is not None:
            detail = (found.get("message") or found.text or "").strip().splitlines()
            raise ReportError(f"{path}: {test} {outcome}{': ' + detail[0] if detail else ''}")


def activity_annotation(path):
    """Pins that the VCD annotated, from the bench's power session; every cell output must be one."""
    values = keyed_values(path, ("vcd_pins", "cell_outputs", "outputs_without_vcd"))
    if values["vcd_pins"] <= 0 or values["cell_outputs"] <= 0:
        raise ReportError(f"{path}: the VCD annotated no pin, so its scope or names did not match")
    if values["outputs_without_vcd"] != 0:
        raise ReportError(f"{path}: {values['outputs_without_vcd']:g} of {values['cell_outputs']:g} "
                          "cell outputs have no activity from the VCD")
    return values


# Layout

def antenna_violations(path):
    """Pins that break the antenna rule, from check_antennas' log (its net count must agree)."""
    text = read_text(path)
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"{path}: expected one net count and one pin count from check_antennas")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise ReportError(f"{path}: {nets} nets but {pins} pins in violation")
    return pins


def drc_markers(path):
    """Markers in a KLayout report database (.lyrdb)."""
    text = read_text(path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: root element is {root.tag}, not report-database")
    items = root.find("items")
    categories = root.find("categories")
    if items is None or categories is None:
        raise ReportError(f"{path}: no categories or items section")
    if len(categories) == 0:
        raise ReportError(f"{path}: no rule categories, so the deck checked nothing")
    return len(items.findall("item"))


def _counts(record, key):
    """A pair of {class: count} for the layout and the source."""
    value = record.get(key)
    if not isinstance(value, list) or len(value) != 2:
        raise ReportError(f"netgen: '{key}' is not a pair of lists")
    sides = []
    for side in value:
        counts = {}
        for entry in side:
            if not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[1], int):
                raise ReportError(f"netgen: '{key}' entry {entry!r} is not [class, count]")
            counts[entry[0]] = counts.get(entry[0], 0) + entry[1]
        sides.append(counts)
    return sides


def lvs_errors(path):
    """Mismatches in Netgen's JSON report: device and net counts, unmatched
    nets, devices and pins of the top circuit, and property errors of every
    circuit (Netgen flattens a failing subcircuit into its parent, so the top
    holds the rest)."""
    text = read_text(path)
    try:
        circuits = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(circuits, list) or not circuits:
        raise ReportError(f"{path}: no circuits compared")
    top = circuits[-1]
    if not isinstance(top, dict) or "name" not in top or "nets" not in top or "devices" not in top:
        raise ReportError(f"{path}: the last circuit has no name, net or device record")
    layout, source = _counts(top, "devices")
    errors = sum(abs(layout.get(name, 0) - source.get(name, 0)) for name in set(layout) | set(source))
    nets = top["nets"]
    if not isinstance(nets, list) or len(nets) != 2:
        raise ReportError(f"{path}: 'nets' is not a pair of counts")
    errors += abs(nets[0] - nets[1])
    errors += len(top.get("badnets", []))
    errors += len(top.get("badelements", []))
    pins = top.get("pins", [[], []])
    if not isinstance(pins, list) or len(pins) != 2:
        raise ReportError(f"{path}: 'pins' is not a pair of lists")
    for layout_pin, source_pin in zip(*pins):
        layout_pin, source_pin = str(layout_pin).lower().rstrip("!"), str(source_pin).lower().rstrip("!")
        # A pin missing on one side whose net has nothing on it is no error
        if layout_pin != source_pin and "(no pin)" not in (layout_pin, source_pin):
            errors += 1
    for circuit in circuits:
        errors += len(circuit.get("properties", []))
    return errors


def lvs_matched(path):
    """Netgen's final verdict line from its console log."""
    text = read_text(path)
    # The verdict follows on the same line or the next
    verdicts = re.findall(r"^Final result:[ \t]*\n?(.*)$", text, re.M)
    if not verdicts or not verdicts[-1].strip():
        raise ReportError(f"{path}: Netgen gave no final result")
    return verdicts[-1].strip().startswith("Circuits match uniquely")


# Physical figures

def physical(path):
    """Core area (um2) and logic instances from the bench's odb session."""
    values = keyed_values(path, ("core_area_um2", "instances"))
    if values["core_area_um2"] <= 0 or values["instances"] <= 0:
        raise ReportError(f"{path}: core area and instances must be positive")
    return values


def logic_cells(masters):
    """Instances that are not fill, tap or decap, from a list of master names."""
    if not masters:
        raise ReportError("no instances in the layout")
    return sum(1 for master in masters if not PHYSICAL_ONLY.search(master))


def flow_seconds(path):
    text = read_text(path).strip()
    value = number(text, str(path))
    if value <= 0:
        raise ReportError(f"{path}: flow time {value:g} s")
    return value
