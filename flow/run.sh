#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-$project/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Synthesis to the final report, without the GDS that nothing here reads
make -C "$flow_home" DESIGN_CONFIG="$project/flow/config.mk" FLOW_HOME="$flow_home" \
  WORK_HOME="$run" NUM_CORES="${NUM_CORES:-2}" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" \
  "$run/logs/ihp-sg13g2/enklo_logic/base/6_report.log"
