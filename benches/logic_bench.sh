#!/usr/bin/env bash
# Calibration logic around the modulator model in Verilator
set -euo pipefail

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

out="${SIGNOFF_DIR:-build/logic_bench}"
mkdir -p "$out"

binary=build/model/logic_bench
for file in "$binary" model/ideal.args; do
    [ -f "$file" ] || fail "missing $file; build the testbench with 'make model-build' before sign-off"
done

# Take the ideal parameters and give the offsets in each run
mapfile -t ideal < <(tr -s ' \t' '\n' < model/ideal.args | grep -v -e '^$' -e '^+offset_normal=' -e '^+offset_cal=')

total=0
run() {
    local name=$1 offset=$2 log="$out/$1.log" failed
    echo "running $name"
    if ! "$binary" +run="$name" +offset_normal="$offset" +offset_cal="$offset" \
            "${ideal[@]}" | tee "$log"; then
        fail "the $name run failed, see $log"
    fi
    failed=$(sed -nE "s/^$name: [0-9]+ checks, ([0-9]+) failed$/\1/p" "$log")
    [ -n "$failed" ] || fail "no result line in $log"
    total=$(( total + failed ))
}

run offset_plus 0.002
run offset_minus -0.002
run range 0

echo "failures = $total"
