#!/usr/bin/env bash
# Scan chain reset test in Icarus
set -euo pipefail

source "$(dirname "$0")/icarus.sh"
run_bench scan_reset scan_reset_tb.sv

# Check the figures were printed
unknown=$(figure unknown_outputs)
reset_checked=$(figure reset_outputs_checked)
nonzero=$(figure nonzero_outputs)
checked=$(figure checked)
errors=$(figure pattern_errors)

if [[ -z $unknown || -z $reset_checked || -z $nonzero || -z $checked || -z $errors ]]; then
    echo "error: the testbench did not print every figure" >&2
    exit 1
fi
if (( reset_checked == 0 || checked == 0 )); then
    echo "error: no output was checked" >&2
    exit 1
fi

# Fail on a known but wrong state after reset, or a wrong pattern
if (( nonzero != 0 || errors != 0 )); then
    echo "error: $nonzero outputs not in normal mode after reset, $errors pattern errors" >&2
    exit 1
fi
echo "scan reset test done"
