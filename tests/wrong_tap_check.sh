#!/usr/bin/env bash
# Wrong-tap check
# Plants a level list that sets the wrong tap in a copy of the project and runs the linearised
# aux benches there at tt. Passes only when each of them voids its run instead of printing a figure.
set -euo pipefail
source "$(dirname "$0")/planted_copy.sh" tests/faults/aux_wrong_tap.patch

# run the three benches at once, each on the schematic with the microphone fitted
status=0
benches=(aux_noise aux_dc aux_loop)
for bench in "${benches[@]}"; do
  echo "wrong-tap-check: $bench on the schematic at tt, code 7, with every level one tap off"
  (cd "$copy" && signoff sim signoff/koksa.toml "$bench" --schematic --corner tt --at with_mic=1 \
    --at code=7 --out "build/wrong_tap/$bench" > "$copy/$bench.txt" 2>&1) &
done
wait || true

for bench in "${benches[@]}"; do
  logs=$(find "$copy/build/wrong_tap/$bench/spec/$bench" -name run.log 2>/dev/null)
  if [ -z "$logs" ]; then
    echo "wrong-tap-check: FAIL, $bench left no run log"
    status=1
    continue
  fi
  for log in $logs; do
    if grep -q "^void: .*switch gates" "$log"; then
      echo "wrong-tap-check: $bench voided: $(grep '^void:' "$log")"
    else
      echo "wrong-tap-check: FAIL, the guard did not void $log"
      status=1
    fi
  done
  if grep -qE "(vn_uvrms|vout_err_mv|pm_deg)=" "$copy/$bench.txt"; then
    echo "wrong-tap-check: FAIL, $bench printed a figure"
    status=1
  fi
done
[ "$status" -eq 0 ] && echo "wrong-tap-check: PASS, every linearised aux bench voided its run"
exit "$status"
