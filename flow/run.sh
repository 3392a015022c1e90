#!/usr/bin/env bash
# Control logic through the stock flow
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh RUN_FOLDER}")
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the flow's Makefile" >&2; exit 1; }

# Stop at the final report; the flow's lvs step fails as installed
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" finish
