#!/usr/bin/env bash
# Scan chain self-checking testbench in Icarus
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
log="$work/scan_bench.log"

# Compile
echo "compiling scan chain and testbench in $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/scan_bench.vvp" \
    "$root/benches/scan_bench_tb.sv" "$root/rtl/scan_chain.sv"

# Simulate
echo "running vvp"
vvp -n "$work/scan_bench.vvp" | tee "$log"

# Check the figures were printed
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1
}
failures=$(figure failures)
comparisons=$(figure comparisons)
directed=$(figure directed_checks)

if [[ -z $failures || -z $comparisons || -z $directed ]]; then
    echo "error: the testbench did not print every figure" >&2
    exit 1
fi
if (( comparisons == 0 || directed == 0 )); then
    echo "error: the testbench made no comparison" >&2
    exit 1
fi
echo "scan bench done: $failures failures in $comparisons comparisons"
