#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh - hinro_ctrl through the stock ORFS flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Every run starts empty, so no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1 \
  || { tail -n 30 flow.log >&2; echo "run.sh: the flow failed, see build/flow/flow.log" >&2; exit 1; }
echo "$(( $(date +%s) - start ))" > wall_seconds
