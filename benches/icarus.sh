# Testbench run in Icarus, sourced by the scan chain's bench scripts

root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

# Compile TESTBENCH with the chain, run it, and keep its output in NAME.log
run_bench() {
    local name=$1 testbench=$2
    log="$work/$name.log"
    echo "compiling scan chain and $testbench in $work"
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$root/benches/$testbench" "$root/rtl/scan_chain.sv"
    echo "running vvp"
    vvp -n "$work/$name.vvp" | tee "$log"
}

# Last value the testbench printed for a figure, or nothing
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1
}
