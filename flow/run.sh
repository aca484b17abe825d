#!/usr/bin/env bash
# Offset calibration through the OpenROAD flow
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -f rtl/offset_cal.sv ] && [ -f flow/config.mk ] || fail "run from the project root"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$work"

platform=ihp-sg13g2
design=offset_cal
results="$work/results/$platform/$design/base"
reports="$work/reports/$platform/$design/base"
lib_dir="$FLOW_HOME/platforms/$platform/lib"
sta_dir="$work/sta"

# Clear the previous run
# The flow's own dependencies do not cover every input, so each run starts
# from an empty set of flow folders.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$sta_dir" "$work/flow.log"

# Run the stock flow in the work folder
# make runs from the work folder with FLOW_HOME's Makefile, because some
# steps leave scratch files in their working directory.
echo "flow: synthesis to final layout in $work (log: $work/flow.log)"
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" -j1 \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2) \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || fail "missing $file"
done

# Time each corner alone
# The final SPEF comes from the flow's one extraction model, so both corners
# carry nominal RC.
mkdir -p "$sta_dir"
declare -A setup hold
antenna=""
for corner in slow fast; do
    case $corner in
        slow) liberty="$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    log="$sta_dir/$corner.log"
    echo "flow: timing the $corner corner"
    if ! CORNER=$corner LIBERTY="$liberty" FINAL_ODB="$results/6_final.odb" \
            FINAL_SPEF="$results/6_final.spef" TIMING_SDC="$root/flow/offset_cal.sdc" \
            REPORT_DIR="$sta_dir" openroad -no_init -exit "$root/flow/report.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing failed at the $corner corner, see $log"
    fi
    setup[$corner]=$(sed -nE "s/^corner $corner setup_slack_ns (-?[0-9.]+)$/\1/p" "$log")
    hold[$corner]=$(sed -nE "s/^corner $corner hold_slack_ns (-?[0-9.]+)$/\1/p" "$log")
    [ -n "${setup[$corner]}" ] || fail "no setup slack in $log"
    [ -n "${hold[$corner]}" ] || fail "no hold slack in $log"
    echo "flow: $corner setup ${setup[$corner]} ns, hold ${hold[$corner]} ns"
    if [ "$corner" = slow ]; then
        antenna=$(sed -nE 's/.*Found ([0-9]+) net violations\.$/\1/p' "$log")
        [ "$antenna" = "$(sed -nE 's/^antenna_nets ([0-9]+)$/\1/p' "$log")" ] \
            || fail "check_antennas printed and returned different counts in $log"
    fi
done
[ -n "$antenna" ] || fail "no antenna count in $sta_dir/slow.log"

# Count the detailed router's violations
# The report holds one "violation type:" line for each violation. Its count
# must agree with the router's last summary in the route log.
drc=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
route_log="$work/logs/$platform/$design/base/5_2_route.log"
[ -f "$route_log" ] || fail "missing $route_log"
drc_logged=$(sed -nE 's/.*Number of violations = ([0-9]+)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation summary in $route_log"
[ "$drc" -eq "$drc_logged" ] || fail "$reports/5_route_drc.rpt lists $drc violations, the route log $drc_logged"
echo "flow: $drc routing DRC violations, $antenna antenna violations"

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b ? a : b) }'
}
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
echo "violations = $(( drc + antenna ))"
