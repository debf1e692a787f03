#!/usr/bin/env bash
# ==========================================================================================
# doc/studies/va_model.sh: the Verilog-A model's agreement, run A1
# ==========================================================================================
# Usage: doc/studies/va_model.sh (from the project's root, after make benches)
set -euo pipefail
export PDK=ihp-sg13g2

signoff sim signoff/biquad.toml va --corner tt --samples 0 -j 1 --out build/studies/va_model
cat build/studies/va_model/spec/va/tt/command.log
