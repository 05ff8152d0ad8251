#!/usr/bin/env bash
# Output DC and THD against level, and recovery after a burst, one signoff sim run a line for tools/run_sims.sh
# BURST_LEVEL is the output level in Vrms whose double the burst plays: the 1 % THD point of the sweep.
config=benches/blocks/corners.toml
burst_level=${BURST_LEVEL:-0.7}
for corner in ss_cold ff_hot; do
  for freq in 100 1k; do
    for level in 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9; do
      echo "$config level $corner --at imic=30u --at freq=$freq --at level=$level"
    done
    echo "$config level $corner --at imic=30u --at freq=$freq --at level=$burst_level --at burst=1"
  done
done
