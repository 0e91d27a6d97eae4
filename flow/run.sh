#!/bin/sh
# -----------------------------------------------------------------------------
# run.sh : the logic through the stock OpenROAD flow to routing
# -----------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

test -n "${FLOW_HOME:-}" || { echo "FLOW_HOME must name the OpenROAD flow scripts' flow folder" >&2; exit 1; }
test -n "${PDK_ROOT:-}" || { echo "PDK_ROOT must name the folder that holds sky130A" >&2; exit 1; }

# Fresh build
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# The flow's lvs target fails as installed, and finish does not need it.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 finish
