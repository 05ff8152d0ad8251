#!/usr/bin/env bash
# Batch of signoff sim runs
# Usage: tools/run_sims.sh NAME JOBS < list, where each line of the list is
#   CONFIG BENCH CORNER [signoff sim options ...]
# Each run gets its own folder under build/runs/NAME/ and one ngspice process; the figures go to
# build/runs/NAME/summary.txt.
set -uo pipefail
name=$1
jobs=${2:-6}
out=build/runs/$name
rm -rf "$out"
mkdir -p "$out"

# give each run a numbered folder
nl -nrz -w3 -s' ' | grep -v '^ *[0-9]* *#' | grep -v '^ *[0-9]* *$' > "$out/list.txt"
total=$(wc -l < "$out/list.txt")
echo "$name: $total runs, $jobs at a time, in $out"

run_one() {
  local out=$1 number=$2
  shift 2
  local config=$1 bench=$2 corner=$3
  shift 3
  if signoff sim "$config" "$bench" --corner "$corner" -j 1 "$@" --out "$out/$number" > "$out/$number.txt" 2>&1; then
    echo "ok   $number $bench $corner $*: $(head -1 "$out/$number.txt" | cut -d: -f2-)"
  else
    echo "FAIL $number $bench $corner $*: $(grep -v '^ *$' "$out/$number.txt" | tail -2 | tr '\n' ' ')"
  fi
}
export -f run_one

# run the batch, each run in one ngspice process
xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$@"' "$out" < "$out/list.txt" | sort -k2,2n | tee "$out/summary.txt"
failed=$(grep -c '^FAIL' "$out/summary.txt")
echo "$name: $(( total - failed )) of $total runs printed their figures, $failed failed (see $out/summary.txt)"
[ "$failed" -eq 0 ]
