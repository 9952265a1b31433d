#!/usr/bin/env bash
# PWM decoder through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
export DECODER_ROOT=$root
export DECODER_SDC=$root/flow/constraint.sdc

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Run the flow afresh to the final layout on two threads, so no stale report can be read
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
echo "decoder_flow: ORFS in $out"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 FLOW_VARIANT=base \
    >"$out/flow.log" 2>&1 || { echo "decoder_flow: the flow failed, see $out/flow.log" >&2; tail -20 "$out/flow.log" >&2; exit 1; }
echo "decoder_flow: flow finished in $(( $(date +%s) - start )) s"

results=$out/results/sky130hd/pwm_decoder/base
reports=$out/reports/sky130hd/pwm_decoder/base

# Time the final layout at each corner and count antenna violations
echo "decoder_flow: timing the final layout"
DECODER_RESULTS=$results DECODER_REPORTS=$reports \
    openroad -exit -no_init -threads 2 "$root/flow/final_sta.tcl" >"$out/final_sta.log" 2>&1 \
    || { echo "decoder_flow: the final timing run failed, see $out/final_sta.log" >&2; tail -20 "$out/final_sta.log" >&2; exit 1; }

# Read the figures
python3 "$root/flow/read_flow.py" --sta "$out/final_sta.log" --drc "$reports/5_route_drc.rpt"
