#!/bin/sh
# Reset test of snelim_logic in Icarus (bench reset)
set -e
dir=${SIGNOFF_DIR:-build/rtl/reset}
mkdir -p "$dir"
if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
    echo "reset: Icarus Verilog (iverilog, vvp) not found" >&2
    exit 1
fi
iverilog -g2012 -I rtl -o "$dir/reset_tb.vvp" tests/rtl/reset_tb.sv rtl/*.sv
vvp -n "$dir/reset_tb.vvp" > "$dir/reset.log"
cat "$dir/reset.log"
if ! grep -q '^unknown_outputs = [0-9][0-9]*$' "$dir/reset.log"; then
    echo "reset: the testbench printed no unknown_outputs" >&2
    exit 1
fi
