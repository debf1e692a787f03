#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/vdta.sh: the VDTA study's VCE runs on the biquad schematic
# ==========================================================================================
# Usage: doc/studies/vdta.sh > build/studies/vdta.txt   (from the project's root, after make venv)
set -euo pipefail
export PDK=ihp-sg13g2
make --no-print-directory netlists benches >/dev/null
signoff sim signoff/biquad.toml vce --schematic | grep "^vce \|^row "

# the device at each end, a corner a line
for log in build/signoff/biquad.sim.vce/spec/vce/*/command.log; do
  corner=$(basename "$(dirname "$log")")
  echo "$corner $(grep '^vce: ' "$log" | tr '\n' ' ')"
done
