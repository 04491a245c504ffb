"""The reference-rate logic through the stock OpenROAD flow, and its checks"""
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flowreport  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
LIBERTY = PDK / "libs.ref/sky130_fd_sc_hd/lib"
CELL_MODELS = PDK / "libs.ref/sky130_fd_sc_hd/verilog"
SCRIPTS = ROOT / "bench/flow"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
TYPICAL = "tt_025C_1v80"
FIT = ROOT / "tests/cases/fits/tt.json"
SEED = 20240607
# Locked cases of tests/loop/test_power.py whose activity gives the power
CASES = {"adaptive": "activity_adaptive", "fallback": "activity_fallback"}
ACTIVITY_SCOPE = "logic_activity/dut"
# The kit's functional models switch gates at once and flops after this
# delay, so every capture in the gate-level run sees the value before its edge
UNIT_DELAY = "#0.05"
# One thread, so the bench sits beside CI's single-thread simulations
THREADS = 1
FLOW_MINUTES = 30
CHECK_MINUTES = 20


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"logic_flow: {message}", file=sys.stderr, flush=True)


def run(step, command, folder, minutes=CHECK_MINUTES, env=None):
    """Run one tool into FOLDER/step.log; a non-zero exit or a time-out ends the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{step}.log"
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                       env={**os.environ, **(env or {})}, start_new_session=True)
        except OSError as error:
            fail(f"{step} did not start: {error}")
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            # Stop the tool's own children too (make starts openroad and yosys)
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            fail(f"{step} ran past {minutes} min (see {log})")
    if code != 0:
        fail(f"{step} exited with {code} (see {log})")
    return log


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if not PDK.is_dir():
        fail(f"no kit at {PDK} (PDK_ROOT)")
    for tool in ("make", "yosys", "openroad", "sta", "klayout", "magic", "netgen", "iverilog", "vvp",
                 "cocotb-config"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")

    # Run the flow from a clean work folder
    orfs = work / "orfs"
    for folder in ("orfs", "sta_slow", "sta_fast", "sta_typical", "physical", "drc", "lvs", "activity",
                   *(f"power_{case}" for case in CASES)):
        shutil.rmtree(work / folder, ignore_errors=True)
    progress(f"stock flow on {THREADS} thread(s) into {orfs}")
    run("flow", ["make", "-C", str(ROOT / "flow"), f"NUM_CORES={THREADS}", f"WORK_HOME={orfs}"],
        work, FLOW_MINUTES)
    results = orfs / "results/sky130hd/troughtrack/base"
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {results / name}")

    # Antenna rule, area, instances and a powered netlist
    progress("antenna check and figures on 6_final.odb")
    physical = work / "physical"
    layout_log = run("openroad", ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                                  str(SCRIPTS / "physical.tcl")], physical,
                     env={"FLOW_ODB": str(results / "6_final.odb"), "FLOW_OUT": str(physical)})
    netlist = physical / "routed.v"
    if not netlist.is_file():
        fail(f"OpenROAD wrote no {netlist}")

    # Time each corner alone on the routed netlist and its parasitics
    timing = {}
    for corner, view in list(CORNERS.items()) + [("typical", TYPICAL)]:
        progress(f"static timing at {corner} ({view})")
        folder = work / f"sta_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        env = {"FLOW_LIB": str(LIBERTY / f"sky130_fd_sc_hd__{view}.lib"),
               "FLOW_NETLIST": str(netlist), "FLOW_SPEF": str(results / "6_final.spef"),
               "FLOW_SDC": str(ROOT / "flow/constraint.sdc"), "FLOW_OUT": str(folder)}
        if corner == "typical":
            env["FLOW_POWER"] = "1"
        timing[corner] = run("sta", ["sta", "-no_splash", "-exit", str(SCRIPTS / "sta.tcl")], folder, env=env)
        flowreport.timed_paths(folder)

    # Locked cases on the routed netlist, each dumping its window's activity
    windows, powers = {}, {}
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    sources = " ".join(str(path) for path in models + [netlist, SCRIPTS / "activity.v"])
    activity = work / "activity"
    for case, test in CASES.items():
        progress(f"gate-level run of {test} on {netlist.name}")
        out = activity / case
        out.mkdir(parents=True, exist_ok=True)
        vcd = out / "activity.vcd"
        env = {"TROUGHTRACK_FIT": str(FIT), "TROUGHTRACK_OUT": str(out), "TROUGHTRACK_CORNER": "tt",
               "RANDOM_SEED": str(SEED), "COCOTB_RESULTS_FILE": str(out / "results.xml"), "TESTCASE": test}
        run("sim", ["make", "-s", "-C", str(ROOT / "tests/loop"), "MODULE=test_power",
                    "TOPLEVEL=logic_activity", f"VERILOG_SOURCES={sources}", f"BUILD={activity}",
                    f"SIM_BUILD={activity / 'sim_build'}", f"COMPILE_ARGS=-DFUNCTIONAL -DUNIT_DELAY={UNIT_DELAY}",
                    f"PLUSARGS=+vcd={vcd}"], out, env=env)
        try:
            flowreport.cocotb_case(out / "results.xml", test)
            windows[case] = json.loads((out / f"{test}.json").read_text())
        except (flowreport.ReportError, OSError, json.JSONDecodeError) as error:
            fail(f"the gate-level run of {test} failed: {error}")
        if not vcd.is_file():
            fail(f"{test} left no {vcd}")

        # Power at tt from that window's activity
        progress(f"power at typical ({TYPICAL}) from the {case} window")
        folder = work / f"power_{case}"
        env = {"FLOW_LIB": str(LIBERTY / f"sky130_fd_sc_hd__{TYPICAL}.lib"),
               "FLOW_NETLIST": str(netlist), "FLOW_SPEF": str(results / "6_final.spef"),
               "FLOW_SDC": str(ROOT / "flow/constraint.sdc"), "FLOW_OUT": str(folder),
               "FLOW_VCD": str(vcd), "FLOW_SCOPE": ACTIVITY_SCOPE}
        log = run("power", ["sta", "-no_splash", "-exit", str(SCRIPTS / "power.tcl")], folder, env=env)
        try:
            flowreport.activity_annotation(log)
            powers[case] = flowreport.total_power_mw(folder / "power.rpt")
        except flowreport.ReportError as error:
            fail(str(error))

    # DRC with the pins drawn as metal
    progress("DRC with the kit's KLayout deck")
    drc = work / "drc"
    run("pins", ["klayout", "-b", "-r", str(SCRIPTS / "pins.py"), "-rd", f"input={results / '6_final.gds'}",
                 "-rd", f"output={drc / 'pins.gds'}"], drc)
    run("drc", ["klayout", "-b", "-r", str(PDK / "libs.tech/klayout/drc/sky130A_mr.drc"),
                "-rd", f"input={drc / 'pins.gds'}", "-rd", "top_cell=troughtrack_logic",
                "-rd", f"report={drc / 'drc.lyrdb'}", "-rd", "feol=true", "-rd", "beol=true",
                "-rd", "offgrid=true", "-rd", f"thr={THREADS}"], drc, minutes=30)

    # LVS: Magic's extraction against the powered netlist in Netgen
    progress("Magic extraction and Netgen LVS")
    lvs = work / "lvs"
    env = {"FLOW_GDS": str(results / "6_final.gds"), "FLOW_OUT": str(lvs)}
    run("extract", ["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "libs.tech/magic/sky130A.magicrc"),
                    str(SCRIPTS / "extract.tcl")], lvs, env=env)
    if not (physical / "powered.v").is_file():
        fail(f"OpenROAD wrote no {physical / 'powered.v'}")
    shutil.copy(physical / "powered.v", lvs / "powered.v")
    netgen = run("netgen", ["netgen", "-batch", "source", str(SCRIPTS / "lvs.tcl")], lvs, env=env)

    # Figures
    try:
        slacks = flowreport.worst_slacks([timing["slow"], timing["fast"]])
        drc_errors = flowreport.drc_markers(drc / "drc.lyrdb")
        lvs_errors = flowreport.lvs_errors(lvs / "lvs.json")
        if (lvs_errors == 0) != flowreport.lvs_matched(netgen):
            raise flowreport.ReportError("Netgen's verdict and its mismatch count disagree")
        antenna = flowreport.antenna_violations(layout_log)
        figures = flowreport.physical(layout_log)
        masters = (physical / "masters.txt").read_text().split()
        if len(masters) != figures["instances"]:
            raise flowreport.ReportError("the instance list and the instance count differ")
        cells = flowreport.logic_cells(masters)
        vectorless = flowreport.total_power_mw(work / "sta_typical/power.rpt")
        seconds = flowreport.flow_seconds(orfs / "flow_seconds")
    except (flowreport.ReportError, OSError) as error:
        fail(str(error))

    print(f"setup_slack_ns = {slacks['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {slacks['hold_slack_ns']:.3f}")
    print(f"drc_errors = {drc_errors}")
    print(f"lvs_errors = {lvs_errors}")
    print(f"antenna_violations = {antenna}")
    print(f"core_area_um2 = {figures['core_area_um2']:.0f}")
    print(f"cells = {cells}")
    print(f"power_mw = {max(powers.values()):.3f}")
    for case in CASES:
        print(f"power_{case}_mw = {powers[case]:.3f}")
    print(f"power_window_us = {min(window['window_us'] for window in windows.values()):.2f}")
    print(f"power_vectorless_mw = {vectorless:.3f}")
    print(f"flow_seconds = {seconds:.0f}")


if __name__ == "__main__":
    started = time.time()
    main()
    progress(f"done in {time.time() - started:.0f} s")
