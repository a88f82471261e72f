#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# calibrator_reset.sh    Compile and run the calibrator reset test
# ----------------------------------------------------------------------------
set -euo pipefail

source_file=${CALIBRATOR_SOURCE:-logic/calibrator.sv}
work=${SIGNOFF_DIR:-build/calibrator_reset}
mkdir -p "$work"

iverilog -g2012 -s calibrator_reset -o "$work/calibrator_reset.vvp" \
    benches/calibrator_reset.sv "$source_file"
vvp -n "$work/calibrator_reset.vvp" | tee "$work/calibrator_reset.log"

# A run that stops early can still exit 0, so the closing figure is required.
grep -Eq '^unknown_bits = 0$' "$work/calibrator_reset.log"
