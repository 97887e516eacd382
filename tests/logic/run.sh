#!/bin/sh
set -eu

out=${SIGNOFF_DIR:-build/logic}
iverilog=${IVERILOG:-iverilog}
sources="rtl/javrik_logic.sv model/javrik_afe_model.sv"
mkdir -p "$out"

for bench in javrik_logic_tb javrik_logic_reset_tb; do
  $iverilog -g2012 -s $bench -o "$out/$bench.vvp" $sources tests/logic/$bench.sv
done

vvp -n "$out/javrik_logic_tb.vvp"
vvp -n "$out/javrik_logic_reset_tb.vvp"
