#!/usr/bin/env bash
# Scan chain self-checking testbench in Icarus
set -euo pipefail

source "$(dirname "$0")/icarus.sh"
run_bench scan_bench scan_bench_tb.sv

# Check the figures were printed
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
