#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/ota.sh: the OTA study's runs on the schematic
# ==========================================================================================
# Each candidate sizing of taflay/sizing.py at the five corners, and with 30 fixed-seed
# mismatch samples at tt.
# Usage: doc/studies/ota.sh > build/studies/ota.txt   (from the project's root, after make venv)
set -euo pipefail
export PDK=ihp-sg13g2
.venv/bin/python -m taflay.netlist.render >/dev/null
.venv/bin/python -m taflay.benches build/netlist/biquad.spice --schematic >/dev/null
for size in small large; do
  .venv/bin/python -m taflay.netlist.render --sizing "$size" >/dev/null
  for bench in ota ota2; do
    for corner in tt slow_hot slow_cold fast_cold fast_hot; do
      echo "$size $(signoff sim signoff/biquad.toml $bench --corner $corner --schematic | grep "^$bench ")"
    done
    echo "$size $(signoff sim signoff/biquad.toml $bench --corner tt --schematic --samples 30 | grep "^$bench ")"
    # per-sample values, for the means the summary line does not give
    grep -h "^ratio = \|^gm_us = " build/signoff/biquad.sim.$bench/spec/$bench/tt_sample_*/run.log \
      | awk -v s="$size" -v b="$bench" '{n[$1]++; t[$1]+=$3} END {for (k in n) printf "%s %s mean %s = %.5g over %d samples\n", s, b, k, t[k]/n[k], n[k]}'
  done
done
.venv/bin/python -m taflay.netlist.render >/dev/null
