#!/usr/bin/env bash
# spurt_ctrl through the stock OpenROAD flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must name the stock OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
slow_lib="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
fast_lib="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
orfs="$work/orfs"
results="$orfs/results/ihp-sg13g2/spurt_ctrl/base"
logs="$orfs/logs/ihp-sg13g2/spurt_ctrl/base"

# fail with the end of a log
give_up() {
  local log="$1"; shift
  [[ -f "$log" ]] && tail -n 30 "$log" >&2
  echo "flow: $*" >&2
  exit 1
}

# read one "name = number" line from a log
figure() {
  local name="$1" log="$2" value
  value="$(sed -nE "s/^$name = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$log" | tail -n 1)"
  [[ -n "$value" ]] || give_up "$log" "no $name in $log"
  echo "$value"
}

# read a wait's default from the controller
wait_of() {
  local value
  value="$(sed -nE "s/^ *parameter int $1 *= *([0-9]+),?$/\1/p" "$root/rtl/spurt_ctrl.sv")"
  [[ "$value" =~ ^[0-9]+$ ]] || give_up /dev/null "no default for $1 in rtl/spurt_ctrl.sv"
  echo "$value"
}

# Run the flow from scratch, two threads at most
# yosys-abc can hang when TMPDIR is a long path.
# A calling make must not hand its flags or jobs to the flow's own make.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$orfs" "$work/flow.log"
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" NUM_CORES=2 "$stage" >> "$work/flow.log" 2>&1 \
    || give_up "$work/flow.log" "stage $stage failed, see $work/flow.log"
done
echo "flow: stages done in $(( $(date +%s) - start )) s"
for file in 6_final.odb 6_final.spef 6_final.v 1_2_yosys.v; do
  [[ -s "$results/$file" ]] || give_up "$work/flow.log" "the flow left no $file"
done

# Count routing violations
echo "flow: routing check"
router_violations="$(sed -nE 's/.*DRT-0199\]  *Number of violations = ([0-9]+)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)"
[[ -n "$router_violations" ]] || give_up "$logs/5_2_route.log" "the detailed router reported no violation count"
rm -f "$work/final_drc.rpt" "$work/antenna.rpt"
SPURT_ODB="$results/6_final.odb" SPURT_DRC_REPORT="$work/final_drc.rpt" SPURT_ANTENNA_REPORT="$work/antenna.rpt" \
  openroad -no_init -threads 2 -exit "$root/flow/route_check.tcl" > "$work/route_check.log" 2>&1 \
  || give_up "$work/route_check.log" "the routing check failed"
[[ -f "$work/final_drc.rpt" ]] || give_up "$work/route_check.log" "the routing check wrote no report"
drc_violations="$(grep -c '^violation type:' "$work/final_drc.rpt" || true)"
antenna_violations="$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations\.$/\1/p' "$work/route_check.log" | tail -n 1)"
[[ -n "$antenna_violations" ]] || give_up "$work/route_check.log" "the antenna check reported no count"

# The final check sees the fill as well, and neither count is dropped where the two differ.
routing_violations=$(( router_violations > drc_violations ? router_violations : drc_violations ))

# Time the routed layout with one corner loaded at a time
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  lib="${corner}_lib"
  SPURT_ODB="$results/6_final.odb" SPURT_LIB="${!lib}" SPURT_SDC="$root/flow/constraint.sdc" \
    SPURT_SPEF="$results/6_final.spef" SPURT_CORNER="$corner" \
    openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || give_up "$work/timing_$corner.log" "timing at the $corner corner failed"
done
setup_slow="$(figure setup_slack_slow_ns "$work/timing_slow.log")"
setup_fast="$(figure setup_slack_fast_ns "$work/timing_fast.log")"
hold_slow="$(figure hold_slack_slow_ns "$work/timing_slow.log")"
hold_fast="$(figure hold_slack_fast_ns "$work/timing_fast.log")"
electrical_slow="$(figure electrical_violations_slow "$work/timing_slow.log")"
electrical_fast="$(figure electrical_violations_fast "$work/timing_fast.log")"

# Run the logic bench on the synthesised and the final netlists
# The netlists carry the controller's default waits, which the testbench cannot read from them.
waits=(-DGATE_N_DSW="$(wait_of N_DSW)" -DGATE_N_GAP="$(wait_of N_GAP)" -DGATE_N_RANGE="$(wait_of N_RANGE)"
       -DGATE_N_WAKE="$(wait_of N_WAKE)")
for netlist in 1_2_yosys 6_final; do
  echo "flow: logic bench on $netlist.v"
  iverilog -g2012 -DGATE_LEVEL "${waits[@]}" -o "$work/gate_$netlist.vvp" \
    "$root/bench/logic/spurt_ctrl_tb.sv" "$results/$netlist.v" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    > "$work/gate_$netlist.compile.log" 2>&1 \
    || give_up "$work/gate_$netlist.compile.log" "the gate-level bench on $netlist.v did not compile"
  vvp -n "$work/gate_$netlist.vvp" > "$work/gate_$netlist.log" 2>&1 \
    || give_up "$work/gate_$netlist.log" "the gate-level bench on $netlist.v stopped"
  sed -n "s/^FAIL/FAIL on $netlist.v,/p" "$work/gate_$netlist.log"
done
failures=0
unknown=0
for netlist in 1_2_yosys 6_final; do
  count="$(figure failures "$work/gate_$netlist.log")"
  failures=$(( failures + count ))
  count="$(figure unknown_outputs "$work/gate_$netlist.log")"
  unknown=$(( unknown + count ))
done

# Read the cell count and core area from the flow's metrics
read -r cell_count core_area < <(python3 - "$logs/6_report.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["finish__design__instance__count__stdcell"], metrics["finish__design__core__area"])
EOF
) || give_up /dev/null "no cell count or core area in $logs/6_report.json"

# Print the figures
echo "router_violations = $router_violations"
echo "drc_violations = $drc_violations"
echo "antenna_violations = $antenna_violations"
echo "violations = $(( routing_violations + antenna_violations ))"
echo "electrical_violations = $(( electrical_slow > electrical_fast ? electrical_slow : electrical_fast ))"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
awk -v slow="$setup_slow" -v fast="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.4f\n", (slow < fast ? slow : fast) }'
awk -v slow="$hold_slow" -v fast="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.4f\n", (slow < fast ? slow : fast) }'
echo "gate_level_failures = $failures"
echo "gate_level_unknown_outputs = $unknown"
echo "cell_count = $cell_count"
echo "core_area_um2 = $core_area"
echo "flow: done in $(( $(date +%s) - start )) s"
