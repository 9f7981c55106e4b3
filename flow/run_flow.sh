#!/usr/bin/env bash
# Usage: flow/run_flow.sh OUT_DIR
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=$(mkdir -p "$1" && cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# STOCK FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=1 \
  "$out/logs/sky130hd/wurx_seq/base/6_report.log" > "$out/flow.log" 2>&1 \
  || { tail -30 "$out/flow.log"; exit 1; }
