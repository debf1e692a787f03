#!/usr/bin/env bash
# ==========================================================================================
# doc/ci-budget.sh: each stage of make signoff timed from an empty build
# ==========================================================================================
# The runs of the CI budget, on the cores this shell may use: nproc honours
# taskset, and so does the Makefile's JOBS. Usage, from the project's root after make venv:
#   doc/ci-budget.sh                      all cores
#   taskset -c 0,1 doc/ci-budget.sh       two cores
set -euo pipefail
export PDK=ihp-sg13g2
rm -rf build && mkdir -p build
echo "cores $(nproc)"
total=0
for stage in netlists layout benches "primitives.toml" "biquad.toml"; do
  t0=$(date +%s.%N)
  case $stage in
    *.toml) signoff run "signoff/$stage" > "build/ci-budget.log" 2>&1 || { cat "build/ci-budget.log"; exit 1; }
            tail -1 "build/ci-budget.log" ;;
    *) make -s "$stage" > /dev/null ;;
  esac
  t=$(echo "$(date +%s.%N) - $t0" | bc)
  total=$(echo "$total + $t" | bc)
  printf "stage %-16s %6.1f s\n" "$stage" "$t"
done
printf "stage %-16s %6.1f s\n" total "$total"
rm -f "build/ci-budget.log"
