#!/usr/bin/env bash
# Reset test of the offset calibration in Icarus Verilog
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic_reset}"
mkdir -p "$out"
log="$out/logic_reset.log"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic_reset: $tool not found" >&2
        exit 1
    fi
done

echo "compiling rtl/offset_cal.sv and benches/logic_reset.sv into $out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_reset.vvp" -s logic_reset \
    rtl/offset_cal.sv benches/logic_reset.sv

echo "running the reset test"
if ! vvp -n "$out/logic_reset.vvp" | tee "$log"; then
    echo "logic_reset: simulation failed, see $log" >&2
    exit 1
fi

# Insist on exactly one result line
lines=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$log" || true)
if [ "$lines" -ne 1 ]; then
    echo "logic_reset: expected one unknown_outputs line in $log, found $lines" >&2
    exit 1
fi
if grep -q '^error:' "$log"; then
    echo "logic_reset: checks failed, see $log" >&2
    exit 1
fi
