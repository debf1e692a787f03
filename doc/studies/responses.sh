#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/responses.sh: responses, bias gains and op start at five corners
# ==========================================================================================
# Usage: doc/studies/responses.sh > build/studies/responses.txt
# (from the project's root, after make venv)
set -euo pipefail
export PDK=ihp-sg13g2
OUT=build/studies/responses
make --no-print-directory netlists layout benches >/dev/null
rm -rf $OUT && mkdir -p $OUT

# each response bench at the five corners on the extracted biquad; signoff sim exits 1 on
# a missed row, which a study may show
for bench in hp bs ap bias_gain; do
  { signoff sim signoff/biquad.toml $bench --samples 0 --out $OUT/$bench || true; } \
    | grep "^$bench \|^row "
done

# the op bench from the schematic's start, as the decks had it, and from the extraction's
.venv/bin/python - <<'EOF'
from pathlib import Path
from taflay import benches
from taflay.netlist import render

out = Path("build/studies/responses/start")
out.mkdir(parents=True)
extracted = Path("build/extracted/biquad.spice").read_text()
starts = {"op_before": benches.start(render.render_biquad()),
          "op_after": benches.start(extracted, inner=False),
          "op_thermal": benches.start(extracted)}
for name, nodeset in starts.items():
    (out / f"{name}.sp").write_text(benches.render("op", benches.decks(nodeset)["op"]))
(out / "start.toml").write_text(benches.study_config(
    "start", {name: out / f"{name}.sp" for name in ("op_before", "op_after")},
    "doc/studies/responses.sh"))
EOF
signoff sim $OUT/start/start.toml op_before op_after --samples 0 --out $OUT/start/sim >/dev/null

# the extraction's start with each HBT's thermal node, run by ngspice itself: signoff
# renames xdut.x373.t to xdut.x373_t on its way to the deck
for folder in $OUT/start/sim/spec/op_after/*/; do
  corner=$(basename "$folder")
  thermal=$OUT/start/thermal/$corner
  mkdir -p "$thermal"
  cp "$folder/cells.spice" "$thermal/"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$thermal/"
  nodeset=$(grep '^\.nodeset' $OUT/start/op_thermal.sp)
  awk -v line="$nodeset" '/^\.nodeset/ {print line; next} {print}' "$folder/run.sp" \
    > "$thermal/run.sp"
  (cd "$thermal" && ngspice -b run.sp > run.log 2>&1) || true
done

# how each run reached its operating point
for log in $OUT/start/sim/spec/op_*/*/run.log $OUT/start/thermal/*/run.log; do
  run=$(dirname "$log")
  how=direct
  grep -q "Dynamic gmin stepping completed" "$log" && how=dynamic-gmin
  grep -q "True gmin stepping completed" "$log" && how=true-gmin
  grep -q "^idd_ua *= " "$log" || how=failed
  echo "start $(basename "$(dirname "$run")") $(basename "$run") $how" \
    "iterations $(awk '/^Total iterations/ {print $4}' "$log")" \
    "seconds $(awk '/^Total analysis time/ {print $6}' "$log")" \
    "absent $(grep -c 'Nodeset on non-existent node' "$log" || true)" \
    "$(grep '^idd_ua' "$log" | tr -s ' ')"
done

# Bode plots at tt
PYTHONPATH=. .venv/bin/python doc/studies/responses.py
