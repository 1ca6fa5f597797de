#!/usr/bin/env bash
set -euo pipefail
work="$SIGNOFF_DIR/orfs"

# the flow log holds lines of the form name = value, so it is kept out of the
# bench output
if ! bash flow/run.sh "$work" > "$SIGNOFF_DIR/flow.log" 2>&1; then
    tail -n 40 "$SIGNOFF_DIR/flow.log" >&2
    echo "flow: the stock flow failed, log in $SIGNOFF_DIR/flow.log" >&2
    exit 1
fi

python3 scripts/flow_figures.py "$work"
