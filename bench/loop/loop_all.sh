#!/bin/bash
# Whole transistor loop at each corner

set -u
root=$(git rev-parse --show-toplevel)
out="$root/build/loop-all"
corners=${CORNERS:-tt ss_hot ff_cold}
rm -rf "$out"
mkdir -p "$out"

# Start one run a corner, one thread each. signoff sim empties its run folder
# first, so each corner runs in its own copy of the committed tree.
for corner in $corners; do
  mkdir -p "$out/$corner/tree"
  git -C "$root" archive HEAD | tar -x -C "$out/$corner/tree"
  mkdir -p "$out/$corner/tree/build" && cp -a "$root/build/layout" "$out/$corner/tree/build/"
  echo "loop-all: $corner started $(date -u +%H:%M:%S)" >&2
  (
    cd "$out/$corner/tree" &&
      TROUGHTRACK_LOOP=whole signoff sim signoff/troughtrack.toml loop --corner "$corner" \
        > "$out/$corner/signoff.txt" 2> "$out/$corner/progress.log"
    echo $? > "$out/$corner/status"
    echo "loop-all: $corner finished $(date -u +%H:%M:%S), exit $(cat "$out/$corner/status")" >&2
  ) &
done
wait

# Gather each corner's figures into one results file
status=0
results="$out/results.txt"
: > "$results"
for corner in $corners; do
  figures=$(find "$out/$corner/tree/build/signoff" -name loop_figures.json 2>/dev/null | head -n 1)
  echo "[$corner] exit $(cat "$out/$corner/status")" >> "$results"
  if [ -n "$figures" ]; then
    cat "$figures" >> "$results"
  else
    echo "no figures: see $out/$corner/progress.log" >> "$results"
    status=1
  fi
  grep '^row ' "$out/$corner/signoff.txt" >> "$results"
  [ "$(cat "$out/$corner/status")" = 0 ] || status=1
done
echo "loop-all: results in $results" >&2
exit $status
