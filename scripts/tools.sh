#!/usr/bin/env bash
# installs what the benches use from debian where it is missing; signoff, the kit and the layout
# tools cannot be installed here, so their absence is an error
set -euo pipefail

missing=()
command -v python3 >/dev/null || missing+=(python3)
command -v stdbuf >/dev/null || missing+=(coreutils)
command -v ngspice >/dev/null || missing+=(ngspice)
command -v iverilog >/dev/null && command -v vvp >/dev/null || missing+=(iverilog)
if [ "${#missing[@]}" -gt 0 ]; then
    sudo=""
    [ "$(id -u)" = 0 ] || sudo="sudo"
    $sudo apt-get update
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y --no-install-recommends "${missing[@]}"
fi

command -v signoff >/dev/null || { echo "error: the signoff command is not installed" >&2; exit 1; }
for tool in magic netgen klayout; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed; the layouts need it" >&2; exit 1; }
done
for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed; the decimator flow needs it" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME does not hold the ORFS flow" >&2; exit 1; }
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$kit" ] || { echo "error: sky130A not found ($kit)" >&2; exit 1; }
command -v xschem >/dev/null || { echo "error: xschem is not installed; the top-level schematic needs it" >&2; exit 1; }
