"""Closed-loop cases of the logic around the model."""
import argparse
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

from model.fit import FitError, load

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOOP_TESTS = ROOT / "tests" / "loop"
FITS = ROOT / "tests" / "cases" / "fits"
SEED = 20240607

COLD_STARTS = [f"cold_start_n{n}" for n in ("8", "8p015625", "10", "12", "12p5", "16")]
LOGIC_CASES = COLD_STARTS + [
    "target_16_ends_at_640", "calibration_fails", "calibration_fails_out_of_reach",
    "watchdog_search_after_lock",
    "clamp_floor_lasting_drop", "manual_to_adaptive_gain0p63", "manual_to_adaptive_gain1p37",
    "target_small_change_slewed", "target_large_change_search", "latency_d3"]
CORNER_CASES = {
    "tt": [],
    "ss_hot": ["supply_ramp_10us", "supply_ramp_100us", "forced_saturation",
               "droop_then_guard_release"],
    "ff_cold": ["fallback_n8_guard15", "supply_ramp_10us", "supply_ramp_100us",
                "forced_saturation"],
}
ROWS = {
    "row_lock_time": ["lock_time_us"],
    "row_bw_adaptive": ["bw_adaptive_khz"],
    "row_bw_fallback": ["bw_fallback_khz", "bw_fallback_one_lsb_khz"],
    "row_droop_recovery": ["droop_recovery_us", "droop_dco_recovery_us", "droop_guard", "droop_dip_pct",
                           "droop_outputs_held_us"],
    "row_release_overshoot_adaptive": [],
    "row_release_overshoot_fallback_gb3": [],
    "row_release_overshoot_fallback_gb7": [],
    "row_release_overshoot_fallback_gb15": [],
    "row_period_jitter": [],
}


def say(text):
    print(f"model.cases: {text}", file=sys.stderr, flush=True)


def run_cocotb(module, tests, fit_path, corner, out, build=None):
    """One cocotb run of tests in module at one fit; returns {test: passed}.

    Raises RuntimeError when the run produced no result for a test it was given.
    """
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    results.unlink(missing_ok=True)
    environment = dict(os.environ,
                       PATH=f"{pathlib.Path(sys.executable).parent}:{os.environ.get('PATH', '')}",
                       TROUGHTRACK_FIT=str(fit_path), TROUGHTRACK_OUT=str(out),
                       TROUGHTRACK_CORNER=corner, RANDOM_SEED=str(SEED),
                       COCOTB_RESULTS_FILE=str(results), TESTCASE=",".join(tests))
    command = ["make", "-s", "-C", str(LOOP_TESTS), f"MODULE={module}",
               f"BUILD={build or out.parent / 'sim_build'}"]
    log = out / "cocotb.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("["):
                print(line.rstrip(), file=sys.stderr, flush=True)
        process.wait()

    if not results.exists():
        raise RuntimeError(f"{module} at {corner}: no results (make exited {process.returncode}); see {log}")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    missing = [t for t in tests if t not in outcome]
    if missing:
        raise RuntimeError(f"{module} at {corner}: no result for {', '.join(missing)}; see {log}")
    return outcome


def rows(fit_path, out):
    """The model rows at one fit; writes out/figures.json. Returns the exit status."""
    fit = load(fit_path)
    corner = fit["corner"]
    tests = [t for t in ROWS if t != "row_period_jitter" or "jitter" in fit]
    say(f"rows at {corner} ({fit_path}): {len(tests)} cases")
    outcome = run_cocotb("test_rows", tests, fit_path, corner, out / corner)

    figures, status = {}, 0
    for test in tests:
        path = out / corner / f"{test}.json"
        if not outcome[test] or not path.exists():
            say(f"{test} failed to run: no figures")
            status = 1
            continue
        case = json.loads(path.read_text())
        for key in ROWS[test]:
            figures[key] = case[key]
        if test.startswith("row_release_overshoot"):
            name = test.removeprefix("row_release_overshoot_")
            for key, value in case.items():
                figures[f"{key}_{name}"] = value
        if test == "row_period_jitter":
            figures.update(case)
    overshoot = [v for k, v in figures.items() if k.startswith("release_overshoot_pct_")]
    if len(overshoot) == 8:
        figures["release_overshoot_pct"] = max(overshoot)
    (out / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    say(f"wrote {out / 'figures.json'}")
    return status


def logic(out):
    """The logic's closed-loop list at every committed fit; writes out/logic.json.

    The corners run at once, each in its own build folder.
    """
    summary, status = {}, 0
    plans = {}
    for corner, extra in CORNER_CASES.items():
        fit_path = FITS / f"{corner}.json"
        load(fit_path)
        plans[corner] = (fit_path, LOGIC_CASES + extra)
        say(f"logic at {corner}: {len(plans[corner][1])} cases")

    def one(corner):
        fit_path, tests = plans[corner]
        return run_cocotb("test_logic", tests, fit_path, corner, out / corner,
                          build=out / corner / "sim_build")

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(plans)) as pool:
        running = {corner: pool.submit(one, corner) for corner in plans}
    for corner, future in running.items():
        try:
            outcome = future.result()
        except RuntimeError as error:
            say(str(error))
            status = 1
            outcome = {}
        for test in plans[corner][1]:
            summary[f"{corner}:{test}"] = outcome.get(test)
    failed = [k for k, v in summary.items() if v is False]
    (out / "logic.json").write_text(json.dumps(summary, indent=1) + "\n")
    for key in failed:
        say(f"failed: {key}")
    print(f"loop_tests = {sum(v is not None for v in summary.values())}")
    print(f"loop_failures = {len(failed)}")
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit", help="fit of the corner (rows)")
    parser.add_argument("--out", required=True, help="folder for the results")
    parser.add_argument("--set", choices=("rows", "logic"), required=True)
    options = parser.parse_args()
    out = pathlib.Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.time()
    try:
        if options.set == "rows":
            if not options.fit:
                parser.error("--set rows needs --fit")
            status = rows(pathlib.Path(options.fit).resolve(), out)
        else:
            status = logic(out)
    except (FitError, RuntimeError, OSError) as error:
        say(str(error))
        status = 1
    say(f"{options.set} took {time.time() - start:.0f} s, exit {status}")
    return status


if __name__ == "__main__":
    sys.exit(main())
