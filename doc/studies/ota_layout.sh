#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/ota_layout.sh: the OTA study's runs on the extracted layouts
# ==========================================================================================
# S5 the chosen sizing at the five corners, S6 with 30 fixed-seed mismatch samples at tt
# (the OTA section study, section 8).
# Usage: doc/studies/ota_layout.sh > build/studies/ota_layout.txt
#   (from the project's root, after make netlists layout benches)
set -euo pipefail
export PDK=ihp-sg13g2
for bench in ota ota2; do
  for corner in tt slow_hot slow_cold fast_cold fast_hot; do
    echo "S5 $(signoff sim signoff/biquad.toml $bench --corner $corner | grep "^$bench ")"
  done
  echo "S6 $(signoff sim signoff/biquad.toml $bench --corner tt --samples 30 | grep "^$bench ")"
  # per-sample values: mean and sigma, which the summary line does not give
  grep -h "^ratio = \|^gm_us = \|^delay_ns = \|^offset_na = " \
      build/signoff/biquad.sim.$bench/spec/$bench/tt_sample_*/run.log \
    | awk -v b="$bench" '{n[$1]++; t[$1]+=$3; q[$1]+=$3*$3}
        END {for (k in n) printf "S6 %s %s mean %.5g sigma %.3g over %d samples\n",
             b, k, t[k]/n[k], sqrt(q[k]/n[k]-(t[k]/n[k])^2), n[k]}'
done
