#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/biquad_layout.sh: the biquad's benches, schematic against extracted
# ==========================================================================================
# Usage: doc/studies/biquad_layout.sh > build/studies/biquad_layout.txt
# (from the project's root, after make venv)
set -euo pipefail
export PDK=ihp-sg13g2
make --no-print-directory netlists layout benches >/dev/null
mkdir -p build/studies

# extracted capacitance of the filter nodes, in the biquad and in each VDTA alone
signoff extract signoff/biquad.toml biquad >/dev/null
.venv/bin/python -m taflay.standin --extraction >/dev/null
signoff extract build/studies/standin/vdtas.toml vdta1 vdta2 >/dev/null
.venv/bin/python -m taflay.checks.coupling build/extracted/biquad.spice biquad \
  in1 in2 in3 n1 iout vcm ib1 ib2 ib3 ib4
.venv/bin/python - <<'EOF'
from taflay.checks import coupling
pairs = coupling.capacitors(open("build/extracted/biquad.spice").read(), "biquad")
for a, b in (("n1", "in2"), ("in2", "iout"), ("in1", "in3")):
    print(f"pair {a} {b} {pairs.get(tuple(sorted((a, b))), 0.0) * 1e15:.2f} fF")
EOF
.venv/bin/python -m taflay.checks.coupling build/extracted/vdta1.spice vdta1 zp n xn
.venv/bin/python -m taflay.checks.coupling build/extracted/vdta2.spice vdta2 xp zn1 p zp zn2
PYTHONPATH=. .venv/bin/python doc/studies/biquad_shift.py

# how each run of the last sim reached its operating point
converge() {
  local bench=$1 log how
  for log in build/signoff/biquad.sim.$bench/spec/$bench/*/run.log; do
    how=direct
    grep -q "Dynamic gmin stepping completed" "$log" && how="dynamic-gmin"
    grep -q "True gmin stepping completed" "$log" && how="true-gmin"
    grep -q "^\(idd_ua\|gain_db\|f0_mhz\|lp_na\|f0_low_mhz\) *= " "$log" || how="failed"
    echo "converge $bench $(basename "$(dirname "$log")") $how"
  done
}

# every bench at the five corners, and the mismatch rows over 30 samples at tt, on the
# schematic and extracted; signoff sim exits 1 on a missed row, which a study may show
for netlist in schematic extracted; do
  flag=$([ $netlist = schematic ] && echo --schematic || true)
  if [ $netlist = schematic ]; then
    .venv/bin/python -m taflay.benches build/netlist/biquad.spice --schematic >/dev/null
  else
    make --no-print-directory benches >/dev/null
  fi
  for bench in op lp bp tune psrr vce; do
    { signoff sim signoff/biquad.toml "$bench" $flag || true; } \
      | grep "^$bench \|^row " | sed "s/^/$netlist /"
    [ $netlist = extracted ] && [ $bench != vce ] && converge "$bench"
  done
done
grep -H "^Total iterations\|^Total analysis time" build/signoff/biquad.sim.op/spec/op/*/run.log

# the stand-in at tt: extracted VDTAs, the schematic's R1, R2, C1 and C2
.venv/bin/python -m taflay.standin >/dev/null
for bench in lp bp; do
  { signoff sim build/studies/standin/standin.toml "$bench" --schematic --corner tt \
      --samples 0 || true; } \
    | grep "^$bench " | sed "s/^/standin /"
done

# density rules once, on a copy of the configuration that marks the biquad a finished tile
awk '/^name = "biquad"$/ { print; print "density = true"; next } { print }' \
  signoff/biquad.toml > build/studies/density.toml
{ signoff run build/studies/density.toml --only drc -v || true; } | grep -v "^        pass "
sed -n "s/^ *<category>'\(.*\)'<\/category>$/density missed \1/p" \
  build/signoff/density/drc/biquad/density.lyrdb
