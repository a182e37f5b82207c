#!/bin/bash
# Sequencer through the stock ORFS flow on sky130hd, from source, working in build/flow/orfs (or $1)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/orfs}")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# A stale stage would be reused by the flow's own make, so every run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FRAME_NULL_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
