#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh    stock ORFS flow of deskew_ctrl, RTL to routed block
# -----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT TMPDIR=/tmp

# Every run starts clean, so the RTL is read as it stands.
rm -rf "$work"
mkdir -p "$work"

# One thread, because signoff runs other benches beside the flow.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish
