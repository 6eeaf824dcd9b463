#!/usr/bin/env bash
# spurt_ctrl logic bench in Icarus
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

echo "compiling spurt_ctrl and its testbench"
iverilog -g2012 -Wall -o "$work/spurt_ctrl_tb.vvp" \
  "$root/bench/logic/spurt_ctrl_tb.sv" "$root/rtl/spurt_ctrl.sv"

echo "running the testbench"
vvp -n "$work/spurt_ctrl_tb.vvp" | tee "$work/logic.log"

# a run that never reached its summary is a failure, not a pass
grep -Eq '^failures = [0-9]+$' "$work/logic.log" || { echo "logic bench printed no failure count"; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$work/logic.log" || { echo "logic bench printed no reset result"; exit 1; }
