#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
settings=(DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")

# The stock Makefile keeps results that it thinks are current, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
# The default target stops at finish, ahead of the lvs target that fails as installed.
if ! make -C "$flow_home" "${settings[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# CORNER TIMING
make -C "$flow_home" "${settings[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=slack \
    > "$work/slack.log" 2>&1
