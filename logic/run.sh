#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   calibration logic bench and reset test
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$out"

# Self-checking bench on the channel model
if ! verilator --binary --timing -O2 -Wall -Wno-ZERODLY -Wno-DECLFILENAME \
        --top-module logic_tb -Mdir "$out/obj" \
        "$root/logic/logic_tb.sv" "$root/model/channel_model.sv" "$root/rtl/calibration.sv" \
        > "$out/verilator.log" 2>&1; then
    cat "$out/verilator.log" >&2
    echo "logic: the bench did not build" >&2
    exit 1
fi
if ! "$out/obj/Vlogic_tb" "+params=$root/logic/model_tt.params" > "$out/bench.log" 2>&1; then
    tail -n 20 "$out/bench.log" >&2
    echo "logic: the bench stopped" >&2
    exit 1
fi
for figure in cases failures; do
    if [ "$(grep -c -E "^$figure = [0-9]+$" "$out/bench.log" || true)" -ne 1 ]; then
        echo "logic: $figure missing or unparsed in $out/bench.log" >&2
        exit 1
    fi
done
grep -E '^(case |FAIL )' "$out/bench.log" || true
grep -E '^(cases|failures) = [0-9]+$' "$out/bench.log"

# Reset test in Icarus
"$root/logic/reset.sh" "$out/reset"
