#!/usr/bin/env bash
# logic_tests: every cocotb test of the reference-rate logic (rtl/) on Icarus
# Verilog, with a fixed seed. Prints exactly two figure lines on stdout:
#   tests = M       tests that ran and reported a result
#   failures = N    of those, the ones that failed
# Everything else goes to logic_tests.log in $SIGNOFF_DIR (under signoff) or in
# build/logic_tests/. Exits non-zero when a tool is missing, a compilation or a
# simulator run fails, a test module reports fewer results than it declares, or
# no test ran: a crash is never "0 failures".
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/logic_tests}
BUILD=$OUT/cocotb
LOG=$OUT/logic_tests.log
SEED=20240607
TOPS="phase_decode pi_filter dsm1 troughtrack_logic"

die() { echo "logic_tests: $*" >&2; exit 1; }

mkdir -p "$OUT" || die "cannot make $OUT"
for tool in python3 cocotb-config iverilog vvp make; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found on PATH"
done
rm -rf "$BUILD"            # no results of an earlier run may be counted

# -k: a top level that fails to build does not stop the others; its missing
# results are caught below.
RANDOM_SEED=$SEED make -k -C "$ROOT/tests/rtl" BUILD="$BUILD" >"$LOG" 2>&1
make_rc=$?

python3 - "$ROOT/tests/rtl" "$BUILD" $TOPS >>"$LOG" 2>&1 <<'PY'
import re, sys
import xml.etree.ElementTree as ET
from pathlib import Path

tests_dir, build, tops = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3:]
ran = failed = 0
broken = []
for top in tops:
    declared = len(re.findall(r"^@cocotb\.test\(", (tests_dir / f"test_{top}.py").read_text(), re.M))
    results = build / top / "results.xml"
    if not results.is_file():
        broken.append(f"{top}: no results (build or simulator failed)")
        continue
    cases = list(ET.parse(results).getroot().iter("testcase"))
    bad = [c.get("name") for c in cases
           if c.find("failure") is not None or c.find("error") is not None]
    skipped = [c.get("name") for c in cases if c.find("skipped") is not None]
    print(f"{top}: {len(cases)} of {declared} declared ran, failed: {bad or 'none'}")
    if len(cases) != declared or skipped:
        broken.append(f"{top}: {len(cases)} results for {declared} tests, skipped {skipped}")
    ran += len(cases) - len(skipped)
    failed += len(bad)
(build / "summary").write_text(f"{ran} {failed}\n" + "\n".join(broken) + "\n")
PY
[ -s "$BUILD/summary" ] || die "could not read the results (see $LOG)"
read -r ran failed < "$BUILD/summary"
if [ "$(wc -l < "$BUILD/summary")" -gt 1 ] && [ -n "$(sed -n '2,$p' "$BUILD/summary" | tr -d '[:space:]')" ]; then
  sed -n '2,$p' "$BUILD/summary" >&2
  die "some tests could not run (see $LOG)"
fi
[ "$make_rc" -eq 0 ] || die "make exited $make_rc (see $LOG)"
[ "$ran" -gt 0 ] || die "no test ran (see $LOG)"
echo "tests = $ran"
echo "failures = $failed"
