#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/vdta_extracted.sh: the biquad's benches on its extracted VDTAs
# ==========================================================================================
# Usage: doc/studies/vdta_extracted.sh > build/studies/vdta_extracted.txt
# (from the project's root, after make venv)
set -euo pipefail
export PDK=ihp-sg13g2
make --no-print-directory netlists layout benches >/dev/null
.venv/bin/python -m taflay.standin --extraction >/dev/null
signoff extract build/studies/standin/vdtas.toml vdta1 vdta2 >/dev/null
.venv/bin/python -m taflay.standin >/dev/null
STANDIN=build/studies/standin

# wiring capacitance: each VDTA in all, then the bias and filter nodes in the biquad
for vdta in vdta1 vdta2; do
  .venv/bin/python -m taflay.checks.coupling "build/extracted/$vdta.spice" "$vdta" VDD | head -1
done
.venv/bin/python -m taflay.checks.coupling $STANDIN/biquad.spice biquad \
  in1 in2 in3 n1 iout \
  x1.x1_vbp x1.x1_vbpc x1.x2_vbp x1.x2_vbpc x2.x1_vbp x2.x1_vbpc x2.x2_vbp x2.x2_vbpc

# each bench at the five corners and the mismatch rows' 30 samples at tt, on the schematic
# and on the stand-in; signoff sim exits 1 on a missed row, which a study may show
for config in schematic standin; do
  for bench in lp bp tune psrr; do
    { signoff sim $STANDIN/$config.toml "$bench" --schematic || true; } \
      | grep "^$bench \|^row " | sed "s/^/$config /"
  done
done

# operating points from a start at the bias inputs and filter nodes alone and from the
# benches' start: the five corners, then 30 samples at tt; a run is direct when ngspice
# needed no stepping
count() {
  local runs=0 direct=0 failed=0 log
  for log in "$@"; do
    runs=$((runs + 1))
    grep -q "gmin stepping\|source stepping\|Transient op" "$log" || direct=$((direct + 1))
    grep -q "^idd_ua = " "$log" || failed=$((failed + 1))
  done
  local iterations seconds
  iterations=$(cat "$@" | awk '/^Total iterations/ {print $4}' | sort -n | sed -n '1p;$p')
  seconds=$(cat "$@" | awk '/^Total analysis time/ {print $6}' | sort -g | sed -n '1p;$p')
  echo "$direct of $runs direct, $failed failed, iterations" $iterations ", analysis s" $seconds
}
for config in schematic standin; do
  for bench in op_before op; do
    runs=build/signoff/$config.sim.$bench/spec/$bench
    { signoff sim $STANDIN/$config.toml "$bench" --schematic \
        --corner tt,slow_hot,slow_cold,fast_hot,fast_cold || true; } >/dev/null
    echo "start $config $bench corners: $(count $runs/*/run.log)"
    for log in $runs/*/run.log; do
      echo "start $config $bench $(basename "$(dirname "$log")"): $(count "$log")"
    done
    { signoff sim $STANDIN/$config.toml "$bench" --schematic --corner tt --samples 30 \
        || true; } >/dev/null
    echo "start $config $bench samples: $(count $runs/tt_sample_*/run.log)"
  done
done
