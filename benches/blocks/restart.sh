#!/usr/bin/env bash
# Start-up beyond the 1 ms ramp, one signoff sim run a line for tools/run_sims.sh
config=benches/blocks/corners.toml
for corner in ss_cold ff_hot; do
  for event in "--at ramp=100m" "--at brownout=1"; do
    echo "$config bias_restart $corner $event"
    for imic in 15u 30u; do
      echo "$config restart $corner $event --at imic=$imic"
    done
  done
done
