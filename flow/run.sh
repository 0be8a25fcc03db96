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

# The stock flow's Makefile is not safe in parallel, so a caller's -j (make test
# runs the flow beside other targets) must not reach it.
unset MAKEFLAGS MFLAGS

flow=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# sources of the run, hashed rather than dated because copies of the project keep no times
sources=(rtl/arolla_sar.sv flow/config.mk flow/arolla_sar.sdc flow/report.tcl flow/cts_post.tcl)

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sources.sha256"
mkdir -p "$work"
stamp=$(cd "$root" && sha256sum "${sources[@]}")

# synthesis to final report
"${flow[@]}"

# corner timing
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_corners

# finished run
echo "$stamp" > "$work/sources.sha256"
