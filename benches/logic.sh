#!/usr/bin/env bash
set -euo pipefail
iverilog -g2012 -o "$SIGNOFF_DIR/logic_tb" benches/logic_tb.sv rtl/rajca_ctrl.sv
cd "$SIGNOFF_DIR"
vvp -n logic_tb
