#!/bin/sh
# The logic (rtl/, top pll_ctrl) through the kit's stock ORFS flow on ihp-sg13g2, to the routed,
# reported design: synthesis, floorplan, placement, clock tree, routing, final report.
# Outputs go to build/flow/ (WORK_HOME); nothing from ORFS is copied into the repository.
# The flow's `make lvs` fails as installed and is left out.
# Usage: flow/run.sh [ORFS make targets ...]   (default: finish)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at ORFS's flow folder}"
mkdir -p "$root/build/flow"
exec make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/build/flow" \
    NUM_CORES="${FLOW_CORES:-2}" \
    "${@:-finish}"
