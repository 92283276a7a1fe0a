#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset.sh   Icarus reset test of the calibration sequencer
# ----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-$root/build/logic/reset}"
mkdir -p "$out"

# Compile
if ! iverilog -g2012 -o "$out/reset_tb.vvp" -s reset_tb \
        "$root/logic/reset_tb.sv" "$root/rtl/calibration.sv" > "$out/iverilog.log" 2>&1; then
    cat "$out/iverilog.log" >&2
    echo "reset: compilation failed" >&2
    exit 1
fi

# Run
if ! vvp -n "$out/reset_tb.vvp" > "$out/vvp.log" 2>&1; then
    tail -n 20 "$out/vvp.log" >&2
    echo "reset: vvp failed" >&2
    exit 1
fi

# Figures
# Both lines must be there exactly once, and a fatal message fails the run
# whatever the exit code of vvp.
if grep -q '^FATAL' "$out/vvp.log"; then
    tail -n 20 "$out/vvp.log" >&2
    echo "reset: the testbench stopped on a fatal check" >&2
    exit 1
fi
for figure in reset_checks unknown_outputs; do
    count=$(grep -c -E "^$figure = [0-9]+$" "$out/vvp.log" || true)
    if [ "$count" -ne 1 ]; then
        echo "reset: $figure missing or unparsed in $out/vvp.log" >&2
        exit 1
    fi
done
checks=$(sed -n -E 's/^reset_checks = ([0-9]+)$/\1/p' "$out/vvp.log")
if [ "$checks" -eq 0 ]; then
    echo "reset: no clocked check was made" >&2
    exit 1
fi
grep -E '^(reset_checks|unknown_outputs) = [0-9]+$' "$out/vvp.log"
