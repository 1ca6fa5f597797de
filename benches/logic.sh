#!/usr/bin/env bash
set -euo pipefail

# ideal model, so that every expected code is exact
ideal=(+vref=1.0 +transfer_gain=1.0 +transfer_offset=0 +gain_a=2.0 +offset_a=0 +gain_b=2.0 +offset_b=0
       +settle_left=0 +threshold_hi=0.25 +threshold_lo=-0.25 +noise_rms=0 +seed=1)

iverilog -g2012 -o "$SIGNOFF_DIR/logic_tb" benches/logic_tb.sv rtl/rajca_model.sv rtl/rajca_ctrl.sv
cd "$SIGNOFF_DIR"
vvp -n logic_tb "${ideal[@]}"
