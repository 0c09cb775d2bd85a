#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_sequence.sh   directed sequence testbench of the logic
# -----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/../.."

work=build/reset
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -I rtl -s tb_sequence -o "$work/tb_sequence.vvp" \
  bench/reset/ring_stub.sv bench/reset/tb_sequence.sv rtl/*.sv
vvp -n "$work/tb_sequence.vvp" | tee "$work/sequence.log"

# A run that stops early has no summary line and fails here too.
grep -q '^sequence testbench: [0-9]* checks, 0 failed$' "$work/sequence.log"
