"""Run times of the benches of a sign-off run, from its run folders

For review, after `signoff run`: each bench's seconds at each corner, and the
longest run of one bench at one corner. A command bench's time is the
run_time_s that it prints; a deck's is the span of its run folder's files
(first written to last written). A corner's time sums its runs (mismatch
samples and temperatures are runs of their own). Each run is one ngspice
thread, except logic_tests, which runs its model corners side by side and
prints its wall time. Exits non-zero when the folder holds no run.

    python3 bench/times.py build/signoff/troughtrack/spec
"""
import re
import sys
from collections import defaultdict
from pathlib import Path


def folder_span(folder):
    """Seconds from the first file written in FOLDER to the last."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    return max(times) - min(times) if times else 0.0


def run_seconds(folder):
    """A run's seconds: the printed run_time_s of a command bench, else its files' span."""
    log = folder / "command.log"
    if log.exists():
        found = re.findall(r"^run_time_s = ([0-9.]+)", log.read_text(errors="replace"), re.M)
        if found:
            return float(found[-1]), "printed"
    return folder_span(folder), "files"


def corner_of(name):
    """The corner of a run folder's name: tt, ss_hot_temp_-40_sample_3 -> ss_hot."""
    return re.split(r"_temp_|_sample_|_at_", name)[0]


def main(argv):
    if len(argv) != 1:
        sys.exit(__doc__)
    spec = Path(argv[0])
    if not spec.is_dir():
        sys.exit(f"times: no run folder {spec}")
    table = defaultdict(lambda: defaultdict(float))
    how = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            seconds, source = run_seconds(run)
            table[bench.name][corner_of(run.name)] += seconds
            how[bench.name] = source
    if not table:
        sys.exit(f"times: no bench runs under {spec}")
    longest = max(((s, b, c) for b, row in table.items() for c, s in row.items()))
    total = sum(s for row in table.values() for s in row.values())
    print("bench times, s a corner (printed run_time_s, or the span of the run folder's files):")
    for bench, row in table.items():
        cells = ", ".join(f"{c} {s:.0f}" for c, s in row.items())
        print(f"  {bench:14s} {cells}  [{how[bench]}]")
    print(f"longest bench: {longest[1]} at {longest[2]}, {longest[0]:.0f} s; all benches {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
