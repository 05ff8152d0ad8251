#!/usr/bin/env bash
# Mismatch beyond the DC row, one signoff sim run a line for tools/run_sims.sh
config=signoff/koksa.toml
for corner in ss_cold ff_hot; do
  for bench in psrr loop bass vowel; do
    echo "$config $bench $corner --samples 30 --at imic=30u"
  done
done
