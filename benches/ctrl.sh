#!/usr/bin/env bash
# KOKSA control logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/ctrl}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
mkdir -p "$dir"
log="$dir/koksa_ctrl_tb.log"

# compile the logic with the model and its testbench
echo "ctrl: compiling rtl/koksa_ctrl.sv, model/koksa.sv and model/koksa_ctrl_tb.sv in $dir"
if ! "$iverilog" -g2012 -o "$dir/koksa_ctrl_tb.vvp" \
    "$root/rtl/koksa_ctrl.sv" "$root/model/koksa.sv" "$root/model/koksa_ctrl_tb.sv"; then
  echo "ctrl: iverilog failed" >&2
  exit 1
fi

# Run the testbench and show its progress. The figure lines are held back until the run has
# ended cleanly, so a crashed run prints no figure.
echo "ctrl: running the testbench"
set +e
"$vvp" -n "$dir/koksa_ctrl_tb.vvp" 2>&1 | tee "$log" | grep -Ev '^(failures|reset_unknown) = '
status=${PIPESTATUS[0]}
set -e
if [ "$status" -ne 0 ]; then
  echo "ctrl: vvp failed with exit status $status, see $log" >&2
  exit 1
fi

# pass on exactly one line of each figure
for name in failures reset_unknown; do
  lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  if [ "$lines" -ne 1 ]; then
    echo "ctrl: the testbench printed $lines lines of $name, expected one, see $log" >&2
    exit 1
  fi
done
grep -E '^(failures|reset_unknown) = [0-9]+$' "$log"
