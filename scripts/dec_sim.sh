#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

[ -f model/abbdsm.sv ] || { echo "error: model/abbdsm.sv is missing; the bench runs on the model's stream" >&2; exit 1; }

out="${SIGNOFF_DIR:-build/dec_sim}"
mkdir -p "$out"

iverilog -g2012 -o "$out/dec_sim.vvp" benches/dec_sim.sv rtl/sinc3.sv model/abbdsm.sv

# the bench ends by itself after about 23,000 clocks, so a run past the time-out has hung
timeout 600 vvp -n "$out/dec_sim.vvp" | tee "$out/dec_sim.log"
grep -q '^dec_sim: finished$' "$out/dec_sim.log" || { echo "error: the decimator bench did not finish" >&2; exit 1; }
