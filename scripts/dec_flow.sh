#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?error: FLOW_HOME is not set; the decimator flow needs the stock ORFS flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PROJECT_ROOT="$PWD"
export NUM_CORES=1
export TMPDIR=/tmp
for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

out="$(realpath -m "${SIGNOFF_DIR:-build}")"
work="$out/flow"
rm -rf "$work"
mkdir -p "$work"
results="$work/results/sky130hd/sinc3/base"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# synthesis to a routed, timed layout
TIMEFORMAT="dec_flow: wall %R s, cpu %U s user and %S s system"
time {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$PROJECT_ROOT/flow/sinc3/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "error: the flow failed, see $work/flow.log" >&2; exit 1; }
}
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || { echo "error: the flow wrote no $file" >&2; exit 1; }
done

# detailed routing violations
route_json="$work/logs/sky130hd/sinc3/base/5_2_route.json"
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$route_json") || { echo "error: no routing violation count in $route_json" >&2; exit 1; }

# each liberty corner alone; slow is the worse of the two slow temperatures
corner_slack() {
    local worst="" lib slack
    for lib in "$@"; do
        DEC_LIB="$libs/$lib" DEC_ODB="$results/6_final.odb" DEC_SPEF="$results/6_final.spef" \
            DEC_SDC="$PROJECT_ROOT/flow/sinc3/constraint.sdc" \
            openroad -no_init -no_splash -exit scripts/dec_timing.tcl > "$work/timing_${lib%.lib}.log" 2>&1 \
            || { tail -n 20 "$work/timing_${lib%.lib}.log" >&2; echo "error: timing failed at $lib" >&2; return 1; }
        grep '^dec_timing:' "$work/timing_${lib%.lib}.log" >&2
        slack=$(awk '/^dec_timing_worst / { print $2 }' "$work/timing_${lib%.lib}.log")
        [ -n "$slack" ] || { echo "error: no slack at $lib" >&2; return 1; }
        worst=$(python3 -c 'import sys; print(min(float(x) for x in sys.argv[1:]))' $worst $slack)
    done
    echo "$worst"
}
slow=$(corner_slack sky130_fd_sc_hd__ss_n40C_1v60.lib sky130_fd_sc_hd__ss_100C_1v60.lib)
fast=$(corner_slack sky130_fd_sc_hd__ff_n40C_1v95.lib)

echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
echo "route_violations = $violations"
