#!/usr/bin/env bash
# logic_tests: the reference-rate logic's own tests, with a fixed seed. Runs every
# cocotb module of tests/rtl/ on Icarus, the reset test and its mutation cases,
# the closed-loop cases of tests/loop/ when they are present, and the static
# timing check. Figures on stdout, progress on stderr, logs in OUT.
set -u
start_s=$(date +%s)
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=${SIGNOFF_DIR:-$ROOT/build/logic_tests}
BUILD=$OUT/cocotb
LOG=$OUT/logic_tests.log
SEED=20240607
[ -d "$ROOT/build/venv/bin" ] && export PATH="$ROOT/build/venv/bin:$PATH"

die() { echo "logic_tests: $*" >&2; exit 1; }
say() { echo "logic_tests: $*" >&2; }

mkdir -p "$OUT" || die "cannot make $OUT"
: > "$LOG" || die "cannot write $LOG"
for tool in python3 cocotb-config iverilog vvp make patch; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found on PATH"
done
rm -rf "$BUILD"            # no result of an earlier run may be counted

# cocotb modules; -k so that one that fails to build does not stop the others,
# its missing results being caught below
say "cocotb tests of tests/rtl (seed $SEED)"
RANDOM_SEED=$SEED make -k -C "$ROOT/tests/rtl" BUILD="$BUILD" >>"$LOG" 2>&1
make_rc=$?
python3 - "$ROOT/tests/rtl" "$BUILD" >>"$LOG" 2>&1 <<'PY'
import re, sys
import xml.etree.ElementTree as ET
from pathlib import Path

tests_dir, build = Path(sys.argv[1]), Path(sys.argv[2])
runs = re.search(r"^RUNS := (.*?)(?<!\\)$", (tests_dir / "Makefile").read_text(), re.M | re.S)
modules = [r.split(":")[0] for r in runs.group(1).replace("\\", " ").split()]
ran = failed = 0
broken = []
for module in modules:
    declared = len(re.findall(r"^@cocotb\.test\(", (tests_dir / f"{module}.py").read_text(), re.M))
    results = build / module / "results.xml"
    if not results.is_file():
        broken.append(f"{module}: no results (build or simulator failed)")
        continue
    cases = list(ET.parse(results).getroot().iter("testcase"))
    bad = [c.get("name") for c in cases if c.find("failure") is not None or c.find("error") is not None]
    skipped = [c.get("name") for c in cases if c.find("skipped") is not None]
    print(f"{module}: {len(cases)} of {declared} declared ran, failed: {bad or 'none'}")
    if len(cases) != declared or skipped or declared == 0:
        broken.append(f"{module}: {len(cases)} results for {declared} tests, skipped {skipped}")
    ran += len(cases) - len(skipped)
    failed += len(bad)
build.mkdir(parents=True, exist_ok=True)
(build / "summary").write_text(f"{ran} {failed}\n" + "".join(b + "\n" for b in broken))
PY
[ -s "$BUILD/summary" ] || die "could not read the cocotb results (see $LOG)"
read -r ran failed < "$BUILD/summary"
if [ "$(sed -n '2,$p' "$BUILD/summary" | tr -d '[:space:]')" != "" ]; then
  sed -n '2,$p' "$BUILD/summary" >&2
  die "some cocotb tests could not run (see $LOG)"
fi
[ "$make_rc" -eq 0 ] || [ "$failed" -gt 0 ] || die "make exited $make_rc with no failed test (see $LOG)"
[ "$ran" -gt 0 ] || die "no cocotb test ran (see $LOG)"
say "cocotb: $ran tests, $failed failed"

# Reset test on the RTL, then on each mutation case, where it must fail
reset_test() {   # reset_test RTL_DIR WORK_DIR: 0 pass, 1 fail, 2 could not run
  local rtl=$1 work=$2
  mkdir -p "$work"
  iverilog -g2012 -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array -o "$work/reset.vvp" \
    -s reset_tb "$rtl"/*.sv "$ROOT/tests/rtl/reset_tb.sv" >"$work/build.log" 2>&1 || return 2
  vvp -n "$work/reset.vvp" >"$work/run.log" 2>&1
  local rc=$?
  grep -q "^reset_test: [0-9]* checks" "$work/run.log" || return 2
  if [ "$rc" -eq 0 ] && grep -q "^reset_test: [0-9]* checks, 0 failures" "$work/run.log"; then return 0; fi
  return 1
}

say "reset test"
reset_test "$ROOT/rtl" "$OUT/reset/rtl"
case $? in
  0) ran=$((ran + 1)) ;;
  1) ran=$((ran + 1)); failed=$((failed + 1)); say "reset test FAILED on rtl/ (see $OUT/reset/rtl/run.log)" ;;
  *) die "reset test could not run (see $OUT/reset/rtl)" ;;
esac
cat "$OUT/reset/rtl/run.log" >>"$LOG"

caught=0
mutations=0
for case_file in "$ROOT"/tests/cases/reset_mutation_*.patch; do
  [ -f "$case_file" ] || die "no mutation case in tests/cases"
  name=$(basename "$case_file" .patch)
  work=$OUT/reset/$name
  rm -rf "$work" && mkdir -p "$work" && cp -r "$ROOT/rtl" "$work/rtl" || die "cannot copy rtl/ for $name"
  (cd "$work" && patch -s -p1 <"$case_file") >>"$LOG" 2>&1 || die "$name does not apply to rtl/"
  mutations=$((mutations + 1))
  ran=$((ran + 1))
  reset_test "$work/rtl" "$work"
  case $? in
    1) caught=$((caught + 1)); say "$name: caught" ;;
    0) failed=$((failed + 1)); say "$name: MISSED" ;;
    *) die "reset test could not run on $name (see $work)" ;;
  esac
done

# Closed-loop cases against the model, once tests/loop and model/cases.py are here
if [ -d "$ROOT/tests/loop" ]; then
  say "closed-loop cases: python3 -m model.cases --set logic"
  rm -rf "$OUT/loop"
  (cd "$ROOT" && python3 -m model.cases --set logic --out "$OUT/loop") >>"$LOG" 2>&1
  loop_rc=$?
  loop=$(python3 - "$OUT/loop" <<'PY'
import sys
import xml.etree.ElementTree as ET
from pathlib import Path
cases = [c for f in Path(sys.argv[1]).rglob("results.xml") for c in ET.parse(f).getroot().iter("testcase")]
bad = [c for c in cases if c.find("failure") is not None or c.find("error") is not None or c.find("skipped") is not None]
print(len(cases), len(bad))
PY
)
  read -r loop_ran loop_failed <<<"$loop"
  [ "${loop_ran:-0}" -gt 0 ] || die "the closed-loop cases left no results (see $LOG)"
  [ "$loop_rc" -eq 0 ] || [ "$loop_failed" -gt 0 ] || die "model.cases exited $loop_rc with no failed case (see $LOG)"
  ran=$((ran + loop_ran))
  failed=$((failed + loop_failed))
  say "closed-loop cases: $loop_ran run, $loop_failed failed"
else
  say "tests/loop is not in this tree: the closed-loop cases did not run"
fi

# Static timing of the synthesised logic
say "static timing"
sta=$(bash "$ROOT/bench/logic_sta.sh" "$OUT/sta") || die "static timing could not run (see $OUT/sta)"
setup=$(sed -n 's/^setup_slack_ns = //p' <<<"$sta")
hold=$(sed -n 's/^hold_slack_ns = //p' <<<"$sta")
cells=$(sed -n 's/^cells = //p' <<<"$sta")
[ -n "$setup" ] && [ -n "$hold" ] && [ -n "$cells" ] || die "static timing printed no slack or cell count"

echo "tests = $ran"
echo "failures = $failed"
echo "mutations = $mutations"
echo "mutations_caught = $caught"
echo "sta_setup_slack_ns = $setup"
echo "sta_hold_slack_ns = $hold"
echo "cells = $cells"
echo "run_time_s = $(( $(date +%s) - start_s ))"
