#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/corners_mc.sh: corners and mismatch together, the study's runs
# ==========================================================================================
# Usage: doc/studies/corners_mc.sh > build/studies/corners_mc.txt
# (from the project's root, after make venv; about two hours on 8 cores)
set -euo pipefail
export PDK=ihp-sg13g2
OUT=build/studies/corners_mc
JOBS=${JOBS:-4}
rm -rf $OUT && mkdir -p $OUT

# run C1: make mc, its table and a histogram a row
make --no-print-directory mc JOBS=$JOBS || true
.venv/bin/python -m taflay.mc --markdown build/mc
PYTHONPATH=. .venv/bin/python doc/studies/corners_mc.py build/mc

# run G1: each section's gm over 60 mismatch samples at tt, from the fit bench's op
.venv/bin/python doc/studies/corners_mc_gm.py --samples 60 -j $JOBS --out $OUT/gm || true

# run C2: the sign-off run, with the fit bench at the five corners
signoff run signoff/biquad.toml -j $JOBS | tee $OUT/signoff.txt | tail -n 1

# run X1: the crossings; run S1: the kit's process and mismatch together
make --no-print-directory crossings JOBS=$JOBS -o benches -o venv || true
make --no-print-directory stat JOBS=$JOBS STAT_CORNERS=build/signoff/biquad/spec/values.csv \
  -o benches -o venv || true

# runs M1 to M3 are make mc on slow_hot and fast_cold alone, with taflay/sizing.py changed
# as section 5 gives
#   make mc MC_BENCHES="bp lp" MC_CORNERS="slow_hot fast_cold" MC_SAMPLES="60 60"
