#!/usr/bin/env bash
# Static timing of the reference-rate logic before the flow: Yosys synthesis of
# rtl/ onto sky130_fd_sc_hd at the slow corner, then OpenSTA at 25 ns with a 5 %
# derate. Prints setup_slack_ns, hold_slack_ns and cells; reports in OUT.
#   bash bench/logic_sta.sh [OUT]
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=${1:-$ROOT/build/logic_sta}
LIB=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
# Delay targets for ABC: the half cycle after the falling-edge capture, and the
# rest. Both sit below the clock because ABC knows no wire load or derate.
HALF_PS=9000
FULL_PS=15000

die() { echo "logic_sta: $*" >&2; exit 1; }
for tool in yosys sta; do command -v "$tool" >/dev/null 2>&1 || die "$tool not found on PATH"; done
[ -f "$LIB" ] || die "no Liberty file $LIB"
mkdir -p "$OUT" || die "cannot make $OUT"
rm -f "$OUT"/netlist.v "$OUT"/cells.txt "$OUT"/setup.rpt "$OUT"/hold.rpt

# Fill in the synthesis script
cd "$ROOT" || die "no $ROOT"
sed "s#{DELAY}#$HALF_PS#g" bench/sta/abc.script > "$OUT/abc_half.script"
sed "s#{DELAY}#$FULL_PS#g" bench/sta/abc.script > "$OUT/abc_full.script"
sed -e "s#{HALF}#$HALF_PS#" -e "s#{FULL}#$FULL_PS#" -e "s#{LIB}#$LIB#g" -e "s#{OUT}#$OUT#g" \
    -e "s#{SOURCES}#$(ls rtl/*.sv | tr '\n' ' ')#" bench/sta/synth.ys > "$OUT/synth.ys"

echo "logic_sta: synthesis at ss_100C_1v60" >&2
# abc stalls where TMPDIR is long and TERM is unset
TMPDIR=/tmp yosys -q -l "$OUT/yosys.log" "$OUT/synth.ys" >/dev/null 2>&1 || die "yosys failed (see $OUT/yosys.log)"
cells=$(awk '/cells$/ {print $1; exit}' "$OUT/cells.txt")
[ -n "$cells" ] || die "no cell count in $OUT/cells.txt"

echo "logic_sta: static timing, 25 ns, derate 1.05 late and 0.95 early" >&2
STA_LIB=$LIB STA_OUT=$OUT timeout 600 sta -no_splash -exit bench/sta/timing.tcl > "$OUT/sta.log" 2>&1 \
  || die "sta failed (see $OUT/sta.log)"
setup=$(awk '/^setup_slack_ns/ {print $2}' "$OUT/sta.log")
hold=$(awk '/^hold_slack_ns/ {print $2}' "$OUT/sta.log")
[ -n "$setup" ] && [ -n "$hold" ] || die "no slack in $OUT/sta.log"
grep -q "Path Group: ref_clk" "$OUT/setup.rpt" || die "no clocked path in $OUT/setup.rpt"
grep -q "slack" "$OUT/code.rpt" || die "the code outputs are not timed (see $OUT/code.rpt)"
grep -q "slack" "$OUT/half.rpt" || die "the falling-edge capture is not timed (see $OUT/half.rpt)"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "cells = $cells"
