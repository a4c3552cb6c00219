#!/usr/bin/env bash
# two revisions of cells/phases.spice, both flattened, matched by netgen for devices, nets and sizes
set -euo pipefail
earlier=${1:?earlier revision}
later=${2:?later revision}
work=build/phases_equal
mkdir -p "$work"

for revision in "$earlier" "$later"; do
    git show "$revision:cells/phases.spice" > "$work/$revision.spice"
    python3 scripts/flatten_spice.py "$work/$revision.spice" phases > "$work/${revision}_flat.spice"
done

netgen -batch lvs "$work/${earlier}_flat.spice phases" "$work/${later}_flat.spice phases" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$work/compare.out" > "$work/netgen.log" 2>&1
grep -E "^Circuit [12] contains" "$work/netgen.log" || true
if grep -q "Property errors were found" "$work/compare.out" || ! grep -q "Circuits match uniquely" "$work/compare.out"; then
    echo "phases: $earlier and $later differ, see $work/compare.out" >&2
    exit 1
fi
echo "phases: $later equal to $earlier in devices, nets and sizes"
