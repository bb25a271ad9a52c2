#!/bin/sh
# Controller testbench in Icarus; prints failures and unknown_outputs.
set -e
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -Wall -s joitrim_ctrl_tb -o "$out/joitrim_ctrl_tb.vvp" rtl/joitrim_ctrl.sv rtl/joitrim_ctrl_tb.sv
vvp -n "$out/joitrim_ctrl_tb.vvp"
