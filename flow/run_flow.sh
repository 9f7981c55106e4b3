#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=$(mkdir -p "${1:?usage: flow/run_flow.sh OUT_DIR}" && cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=1)
logs=$out/logs/sky130hd/wurx_seq/base

# STOCK FLOW
# Every run starts empty, so no report of an earlier run can stand in for this one's.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"
"${orfs[@]}" "$logs/6_report.log" > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log"; exit 1; }

# FINAL CHECKS
"${orfs[@]}" run RUN_SCRIPT="$here/final_checks.tcl" RUN_LOG_NAME_STEM=final_checks > /dev/null 2>&1 \
  || { tail -30 "$logs/final_checks.log"; exit 1; }
