#!/usr/bin/env bash
# Reset test of the controller in Icarus; prints unknown_outputs.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl}
mkdir -p "$work"
iverilog -g2012 -o "$work/reset.vvp" "$root/rtl/halver_ctrl.sv" "$root/rtl/tests/halver_ctrl_reset_tb.sv"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = [0-9]' "$work/reset.log"
