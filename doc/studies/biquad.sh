#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/biquad.sh: the biquad study's bench runs on its schematic
# ==========================================================================================
# Usage: doc/studies/biquad.sh [PER_SIDE] > build/studies/biquad.txt
# (from the project's root, after make venv). PER_SIDE sets ota2's devices a side for the
# attempts of the LP spread (section 5); without it the design's own value holds.
set -euo pipefail
export PDK=ihp-sg13g2
make --no-print-directory netlists >/dev/null

# ota2 at another count, both views' schematics only
if [ $# -eq 1 ]; then
  .venv/bin/python -c "
import sys
from pathlib import Path
from taflay.netlist import render
render.PER_SIDE['ota2'] = int(sys.argv[1])
render.write_all(Path('build/netlist'))" "$1"
  echo "ota2 at $1 devices a side"
fi
.venv/bin/python -m taflay.benches build/netlist/biquad.spice --schematic >/dev/null

# each bench at the five corners, and the mismatch rows' 30 samples at tt; signoff sim
# exits 1 on a missed row, which an attempt may show
for bench in op lp bp tune psrr; do
  { signoff sim signoff/biquad.toml "$bench" --schematic || true; } | grep "^$bench \|^row "
done

# the tuning list a corner, one line a k
for log in build/signoff/biquad.sim.tune/spec/tune/*/run.log; do
  corner=$(basename "$(dirname "$log")")
  grep "^tune: " "$log" | sed "s/^/$corner /"
done

# operating points that needed gmin stepping, a bench each
for bench in op lp bp tune psrr; do
  runs=$(ls -d build/signoff/biquad.sim.$bench/spec/$bench/*/ | wc -l)
  stepped=$(grep -l "gmin stepping" build/signoff/biquad.sim.$bench/spec/$bench/*/run.log | wc -l)
  echo "start $bench: $stepped of $runs runs needed gmin stepping"
done
make --no-print-directory netlists >/dev/null
