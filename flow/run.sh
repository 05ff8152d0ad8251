#!/usr/bin/env bash
# KOKSA control logic through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/${FLOW_WORK:-build/flow}
cores=${FLOW_CORES:-3}
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

results=$work/results/ihp-sg13g2/koksa_ctrl/base
reports=$work/reports/ihp-sg13g2/koksa_ctrl/base
logs=$work/logs/ihp-sg13g2/koksa_ctrl/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Start from an empty work folder
case $work in
  "$root"/build/*) ;;
  *) fail "work folder $work is not under build/" ;;
esac
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Run the stages in turn
# Drop the make flags of a calling make, so that its variables and jobs do
# not reach the flow's own Makefile.
unset MAKEFLAGS MFLAGS MAKELEVEL
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! (cd "$work" && make -f "$flow_home/Makefile" \
      FLOW_HOME="$flow_home" \
      DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" \
      NUM_CORES="$cores" \
      "$stage") >>"$work/make.log" 2>&1; then
    tail -n 40 "$work/make.log" >&2
    fail "stage $stage failed, see $work/make.log"
  fi
done
echo "flow: finished in $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.gds 6_final.spef; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done
echo "flow: routed GDS in $results/6_final.gds"

# Count the detailed router's violations
# The report lists the last iteration's markers and is empty when there are
# none, so it is checked against the router's own metric.
drc_report=$reports/5_route_drc.rpt
drc_metrics=$logs/5_2_route.json
[[ -f $drc_report ]] || fail "missing $drc_report"
[[ -f $drc_metrics ]] || fail "missing $drc_metrics"
violations=$(grep -c 'violation type' "$drc_report" || true)
router_count=$(python3 -c 'import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$drc_metrics") ||
  fail "cannot read $drc_metrics"
[[ $violations =~ ^[0-9]+$ && $router_count =~ ^[0-9]+$ ]] || fail "cannot read the router's count"
[[ $violations == "$router_count" ]] ||
  fail "$drc_report lists $violations markers, the router counted $router_count"
echo "flow: detailed router left $violations violations"

# Time the routed design at each corner alone
declare -A slack
for corner in slow fast; do
  echo "flow: timing at $corner"
  case $corner in
    slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/sta_$corner.log
  if ! KOKSA_CORNER=$corner KOKSA_LIB=$lib KOKSA_ODB=$results/6_final.odb \
      KOKSA_SPEF=$results/6_final.spef KOKSA_SDC=$root/flow/koksa_ctrl.sdc \
      KOKSA_REPORT=$work/sta_$corner.rpt \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at $corner failed, see $log"
  fi
  if grep -q '^\[ERROR' "$log"; then
    fail "timing at $corner reported errors, see $log"
  fi
  line=$(grep '^koksa_sta ' "$log" | tail -n 1 || true)
  read -r _ _ _ setup _ hold <<<"$line"
  number='^-?[0-9]+(\.[0-9]+)?$'
  [[ $setup =~ $number && $hold =~ $number ]] || fail "cannot read slack from $log"
  echo "flow: $corner setup slack $setup ns, hold slack $hold ns"
  slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }')
done

echo "violations = $violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
