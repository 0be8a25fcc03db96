#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  SAR logic through the stock OpenROAD flow on sky130hd
# ----------------------------------------------------------------------------
# usage: flow/run.sh [work folder, default build/flow]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

flow=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# synthesis to final report
"${flow[@]}"

# corner timing and typical power
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_corners
