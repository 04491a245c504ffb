"""Run times of a sign-off run, and what CI would take on 2 cores

For review, after `signoff run`: each bench's seconds at each corner, the
longest run of one bench at one corner, the benches' whole CPU time, each
planted fault's runs, and an estimate of CI's wall time on a machine with 2
cores. A command bench's time is the cpu_time_s that it prints, else its
run_time_s; a deck's is the span of its run folder's files (first written to
last written). A corner's time sums its runs (mismatch samples and
temperatures are runs of their own). Each run is one thread, except
logic_tests, which runs its model corners side by side and prints its wall
time.

signoff starts as many runs at once as the machine has cores, so on 2 cores
the benches take their CPU time over 2, or their longest run if that is
longer, and the faults (which run side by side after the rows) the same. The
other phases of CI (the layout, the drawn block's own sign-off, the unit
tests beside the sign-off) are taken at their wall time on this machine, from
the phases file that `make test` writes, one `name seconds` a line. Exits
non-zero when the folder holds no bench run or a phase line cannot be read.

    python3 bench/times.py build/results [build/ci-phases.txt]
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CORES = 2
# The phases that run beside the sign-off share its cores rather than add to its time.
BESIDE = ("unit_tests", "layout_review")


def folder_span(folder):
    """Seconds from the first file written in FOLDER to the last."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    return max(times) - min(times) if times else 0.0


def run_seconds(folder):
    """A run's seconds: printed cpu_time_s or run_time_s of a command bench, else its files' span."""
    log = folder / "command.log"
    if log.exists():
        text = log.read_text(errors="replace")
        for name in ("cpu_time_s", "run_time_s"):
            found = re.findall(rf"^{name} = ([0-9.]+)", text, re.M)
            if found:
                return float(found[-1]), "printed"
    return folder_span(folder), "files"


def build_seconds(fault):
    """Seconds from a fault's first file (its patch) to its first run: the copy and its build."""
    first = [p.stat().st_mtime for p in fault.rglob("*") if p.is_file()]
    runs = [p.stat().st_mtime for p in (fault / "run" / "spec").rglob("*") if p.is_file()]
    return max(0.0, min(runs) - min(first)) if runs else 0.0


def corner_of(name):
    """The corner of a run folder's name: tt, ss_hot_temp_-40_sample_3 -> ss_hot."""
    return re.split(r"_temp_|_sample_|_at_", name)[0]


def bench_table(spec):
    """{bench: {corner: seconds}}, {bench: source}, [run seconds] of the run folders under SPEC."""
    table = defaultdict(lambda: defaultdict(float))
    how, runs = {}, []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            seconds, source = run_seconds(run)
            table[bench.name][corner_of(run.name)] += seconds
            how[bench.name] = source
            runs.append(seconds)
    return table, how, runs


def read_phases(path):
    """{phase: seconds} from lines `name seconds`; a line of any other form fails."""
    phases = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s+([0-9]+(?:\.[0-9]*)?)\s*", line)
        if not match:
            sys.exit(f"times: {path}:{number}: not a `name seconds` line: {line!r}")
        phases[match[1]] = float(match[2])
    return phases


def on_cores(total, longest, cores=CORES):
    """Wall time of runs started as many at once as there are cores."""
    return max(total / cores, longest)


def main(argv):
    if len(argv) not in (1, 2):
        sys.exit(__doc__)
    run = Path(argv[0])
    spec = run / "spec"
    if not spec.is_dir():
        sys.exit(f"times: no run folder {spec}")
    table, how, runs = bench_table(spec)
    if not table:
        sys.exit(f"times: no bench runs under {spec}")

    # Benches
    longest = max(((s, b, c) for b, row in table.items() for c, s in row.items()))
    total = sum(runs)
    print("bench times, s of one thread a corner (printed cpu_time_s or run_time_s, "
          "or the span of the run folder's files):")
    for bench, row in table.items():
        cells = ", ".join(f"{c} {s:.0f}" for c, s in row.items())
        print(f"  {bench:14s} {cells}  [{how[bench]}]")
    print(f"longest bench: {longest[1]} at {longest[2]}, {longest[0]:.0f} s; all benches {total:.0f} s")

    # Faults, each in its own copy of the project
    fault_runs, fault_total = [], 0.0
    faults = run / "faults"
    if faults.is_dir():
        print("fault times, s of one thread (the rows each fault reruns):")
        for fault in sorted(p for p in faults.iterdir() if p.is_dir() and (p / "run" / "spec").is_dir()):
            _, _, seconds = bench_table(fault / "run" / "spec")
            build = build_seconds(fault)
            fault_runs.append(build + sum(seconds))
            fault_total += build + sum(seconds)
            print(f"  {fault.name:28s} {sum(seconds):.0f} s in {len(seconds)} runs, {build:.0f} s before them")
    print(f"all faults {fault_total:.0f} s")

    # CI on 2 cores
    bench_wall = on_cores(total, max(runs))
    fault_wall = on_cores(fault_total, max(fault_runs, default=0.0))
    estimate = bench_wall + fault_wall
    parts = [f"benches {bench_wall:.0f}", f"faults {fault_wall:.0f}"]
    if len(argv) == 2:
        phases = read_phases(argv[1])
        for name, seconds in phases.items():
            share = seconds / CORES if name in BESIDE else seconds
            estimate += share
            parts.append(f"{name} {share:.0f}")
    print(f"whole CPU of the benches and faults: {total + fault_total:.0f} s")
    print(f"estimate on {CORES} cores: {' + '.join(parts)} = {estimate:.0f} s ({estimate / 60:.0f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
