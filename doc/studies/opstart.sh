#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/opstart.sh: why the extracted VDTAs' operating point needs gmin stepping
# ==========================================================================================
# Usage: doc/studies/opstart.sh > build/studies/opstart.txt
# (from the project's root, after doc/studies/vdta_extracted.sh has written the stand-in)
set -euo pipefail
export PDK=ihp-sg13g2
MODELS=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
STANDIN=build/studies/standin
OUT=build/studies/opstart
[ -f $STANDIN/biquad.spice ] || { echo "opstart: run doc/studies/vdta_extracted.sh first"; exit 1; }
rm -rf $OUT && mkdir -p $OUT

header() {  # corner, temperature, seed (0: no mismatch)
  local p=$1 o=$2 t=$3 seed=$4 m=""
  [ "$seed" -gt 0 ] && m="_mismatch"
  printf '%s\n' "* $p $o $t C seed $seed" ".lib $MODELS/cornerMOShv.lib mos_$p$m" \
    ".lib $MODELS/cornerHBT.lib hbt_$o$m" ".lib $MODELS/cornerRES.lib res_$o$m" \
    ".lib $MODELS/cornerCAP.lib cap_$o$m" ".temp $t" ".option seed=$((seed > 0 ? seed : 1))"
}

run() {  # folder with run.sp: prints direct or stepped, and the iterations
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$1/"
  (cd "$1" && ngspice -b run.sp > run.log 2>&1) || true
  local how=direct
  grep -q "gmin stepping\|source stepping\|Transient op" "$1/run.log" && how=stepped
  grep -q "^idd_ua = \|^ok = " "$1/run.log" || how=failed
  echo "$how, iterations $(awk '/^Total iterations/ {print $4}' "$1/run.log")"
}

# one npn13G2 with collector at 1.5 V and base at VBE over its emitter and substrate
for temp in 0 20 24 27 85; do
  for vbe in 0 0.1 0.2 0.4; do
    dir=$OUT/hbt_${temp}_$vbe && mkdir -p "$dir"
    { header tt typ "$temp" 0
      printf '%s\n' "VC c 0 1.5" "VB b 0 $vbe" "XQ c b 0 0 npn13G2 nx=1" ".control" "op" \
        "rusage totiter" "let ok = 1" "print ok" ".endc" ".end"; } > "$dir/run.sp"
    echo "one npn13G2 at $temp C, VBE $vbe V: $(run "$dir")"
  done
done

# the stand-in's op bench at tt and three other runs, from four starts
deck() {  # folder, corner, other, temperature, seed, netlist, extra lines
  mkdir -p "$1"
  { header "$2" "$3" "$4" "$5"
    echo ".include $(realpath "$6")"
    sed "s/{vdd}/3.3/; s#\$ROOT#$PWD#" $STANDIN/standin/op.sp \
      | sed "s/^\.control/$7\n.control/" | sed '1d'; } > "$1/run.sp"
}
grep -iv "^X[0-9]* VSS VSS VSS VSS npn13g2" $STANDIN/biquad.spice > $OUT/nodummies.spice
for point in "tt typ 27 0" "ss wcs 85 0" "ff bcs 85 0" "tt typ 27 1"; do
  set -- $point
  name=$1_$3_$4
  deck $OUT/start_$name "$@" $STANDIN/biquad.spice ""
  echo "stand-in $name, the benches' start: $(run $OUT/start_$name)"

  # every node at its level from a converged op of the same run
  deck $OUT/levels_$name "$@" $STANDIN/biquad.spice ""
  sed -i 's/^rusage totiter/rusage totiter\nset width=2000\nprint all > nodes.txt/' \
    $OUT/levels_$name/run.sp
  run $OUT/levels_$name > /dev/null
  nodes=$(awk '$2 == "=" && $1 !~ /[#]/ && $1 !~ /^(n|q)\./ && $1 !~ /_(mv|ua)$/ \
    && $1 !~ /^(vdd|vss|vcm|iout|0)$/ && $1 !~ /^xb\./ {printf "v(%s)=%s ", $1, $3}' \
    $OUT/levels_$name/nodes.txt)
  deck $OUT/full_$name "$@" $STANDIN/biquad.spice ".nodeset $nodes"
  echo "stand-in $name, every node at its level: $(run $OUT/full_$name)"
  deck $OUT/long_$name "$@" $STANDIN/biquad.spice ".nodeset $nodes\n.options itl1=1000"
  echo "stand-in $name, every node at its level, 1000 iterations: $(run $OUT/long_$name)"

  deck $OUT/nodummies_$name "$@" $OUT/nodummies.spice ""
  echo "stand-in $name without its shorted npn13G2, the benches' start: $(run $OUT/nodummies_$name)"
done
echo "shorted npn13G2 in the stand-in: $(grep -ic '^X[0-9]* VSS VSS VSS VSS npn13g2' $STANDIN/biquad.spice)"
