#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/noise_thd.sh: noise, THD and input range at five corners
# ==========================================================================================
# Usage: doc/studies/noise_thd.sh > build/studies/noise_thd.txt
# (from the project's root, after make venv)
set -euo pipefail
export PDK=ihp-sg13g2
OUT=build/studies/noise_thd
make --no-print-directory netlists layout benches >/dev/null
rm -rf $OUT && mkdir -p $OUT

# run N1: both benches at the five corners on the extracted biquad; signoff sim exits 1 on a
# missed row, which a study may show
{ signoff sim signoff/biquad.toml noise thd --samples 0 --out $OUT/benches || true; } \
  | grep "^noise \|^thd \|^row "

# the sources of each noise run against the hand sum
for corner in tt slow_hot slow_cold fast_cold fast_hot; do
  echo "corner $corner"
  .venv/bin/python -m taflay.checks.noise_sum $OUT/benches/spec/noise/$corner || true
done

# the noise shares
PYTHONPATH=. .venv/bin/python doc/studies/noise_shares.py

# run N2: the THD range on the extracted biquad and the tanh estimate, and the remedies
PYTHONPATH=. .venv/bin/python doc/studies/thd_range.py
PYTHONPATH=. .venv/bin/python doc/studies/thd_remedies.py
