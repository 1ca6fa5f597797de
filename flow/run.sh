#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# the shell may carry another kit
export PLATFORM=ihp-sg13g2
export PDK=ihp-sg13g2

# start clean, because make keeps finished stages after a change to the
# configuration or the constraints
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Make runs in the work folder on the stock Makefile, so that every log, report
# and result lands there and nothing is written under $FLOW_HOME. The flow's
# own lvs target is left out, because the installed platform names no LVS deck
# and the target only writes "LVS not supported".
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_THREADS:-2}" \
    finish
