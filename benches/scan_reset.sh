#!/usr/bin/env bash
# Scan chain reset test in Icarus
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
log="$work/scan_reset.log"

# Compile
echo "compiling scan chain and testbench in $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/scan_reset.vvp" \
    "$root/benches/scan_reset_tb.sv" "$root/rtl/scan_chain.sv"

# Simulate
echo "running vvp"
vvp -n "$work/scan_reset.vvp" | tee "$log"

# Check the figures were printed
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1
}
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
