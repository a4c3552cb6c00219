#!/usr/bin/env bash
# cells/phases.spice against the flat netlist of an earlier commit, both flattened, matched by netgen
set -euo pipefail
revision=${1:-2133947}
work=build/phases_equal
mkdir -p "$work"

git show "$revision:cells/phases.spice" > "$work/earlier.spice"
python3 scripts/flatten_spice.py "$work/earlier.spice" phases > "$work/earlier_flat.spice"
python3 scripts/flatten_spice.py cells/phases.spice phases > "$work/now_flat.spice"

netgen -batch lvs "$work/earlier_flat.spice phases" "$work/now_flat.spice phases" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$work/compare.out" > "$work/netgen.log" 2>&1
grep -E "^Circuit [12] contains" "$work/netgen.log" || true
if grep -q "Property errors were found" "$work/compare.out" || ! grep -q "Circuits match uniquely" "$work/compare.out"; then
    echo "phases: the netlists differ, see $work/compare.out" >&2
    exit 1
fi
echo "phases: equal to $revision, devices, nets and sizes"
