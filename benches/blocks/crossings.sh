#!/usr/bin/env bash
# Crossings of the specification's ranges, one signoff sim run a line for tools/run_sims.sh
config=benches/blocks/corners.toml

# name the crossings: corner and the supply or temperature moved off it
crossings=(
  "ss_cold --at vdd=3.0"
  "ss_cold --at temp=70"
  "ff_hot --at vdd=2.6"
  "ff_hot --at temp=0"
  "ss_bcs"
  "ff_wcs"
  "sf"
  "fs"
)

# list each block's shortest bench and the whole circuit's benches at both biases, without mismatch
for crossing in "${crossings[@]}"; do
  for bench in opamp_open_loop cancel_source core_loop_break ota_dc bias_dc; do
    echo "$config $bench $crossing"
  done
  for bench in function loop servo psrr dc bass vowel; do
    for imic in 15u 30u; do
      echo "$config $bench $crossing --at imic=$imic --samples 0"
    done
  done
done
