#!/usr/bin/env bash
# spurt_ctrl logic bench in Icarus
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

# run the bench on one build of the controller
run_bench() {
  local name="$1"; shift
  echo "compiling spurt_ctrl and its testbench ($name)"
  iverilog -g2012 -Wall -o "$work/$name.vvp" \
    "$root/bench/logic/spurt_ctrl_tb.sv" "$root/rtl/spurt_ctrl.sv" "$@"
  echo "running the testbench ($name)"
  vvp -n "$work/$name.vvp" | tee "$work/$name.log"

  # a run that never reached its summary is a failure, not a pass
  grep -Eq '^failures = [0-9]+$' "$work/$name.log" || { echo "logic bench $name printed no failure count"; exit 1; }
  grep -Eq '^unknown_outputs = [0-9]+$' "$work/$name.log" || { echo "logic bench $name printed no reset result"; exit 1; }
}

run_bench rtl_defaults
run_bench long_range_wait "$root/bench/logic/long_range_wait.sv"
