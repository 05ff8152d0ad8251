#!/usr/bin/env bash
# Output DC and THD against level, and recovery after a burst, one signoff sim run a line for tools/run_sims.sh
# BURST_LEVELS lists CORNER:FREQ:LEVEL, where LEVEL is the 1 % THD point of the sweep in Vrms.
# The burst plays twice that amplitude, 6 dB above it.
config=benches/blocks/corners.toml
burst_levels=${BURST_LEVELS:-ss_cold:100:0.7 ss_cold:1k:0.7 ff_hot:100:0.7 ff_hot:1k:0.7}

# sweep the level at both frequencies
for corner in ss_cold ff_hot; do
  for freq in 100 1k; do
    for level in 0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.9 1.0 1.1; do
      echo "$config level $corner --at imic=30u --at freq=$freq --at level=$level"
    done
  done
done

# play the bursts
for entry in $burst_levels; do
  IFS=: read -r corner freq level <<< "$entry"
  echo "$config level $corner --at imic=30u --at freq=$freq --at level=$level --at burst=1"
done
