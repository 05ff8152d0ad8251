#!/usr/bin/env bash
# Operating-point guard check
# Plants the open OTA tail in a copy of the project and runs the noise bench there at tt.
# Passes only when the bench voids its run instead of printing a noise figure.
set -euo pipefail
source "$(dirname "$0")/planted_copy.sh" tests/faults/ota_tail_open.patch

echo "void-check: noise bench on the schematic at tt, 30 uA, with the OTA's tail opened"
(cd "$copy" && signoff sim signoff/koksa.toml noise --schematic --corner tt --at imic=30u) | tee "$copy/sim.txt" || true
log="$copy/build/signoff/koksa.sim.noise/spec/noise/tt_imic_30u/run.log"
[ -f "$log" ] || { echo "void-check: FAIL, no run log at $log"; exit 1; }
grep "^void:" "$log" || { echo "void-check: FAIL, the guard did not void the run"; exit 1; }
if grep -q "vn_uvrms=" "$copy/sim.txt"; then
  echo "void-check: FAIL, a noise figure was printed"
  exit 1
fi
echo "void-check: PASS, the noise bench voided its run"
