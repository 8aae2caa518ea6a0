#!/usr/bin/env bash
# Icarus reset test of lifsynth_ctrl, signoff bench reset
set -euo pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-${1:-build/rtl}}
mkdir -p "$work"
iverilog -g2012 -Wall -s ctrl_reset_tb -o "$work/ctrl_reset_tb.vvp" \
  -c rtl/lifsynth_ctrl.f tests/rtl/ctrl_reset_tb.sv
vvp -n "$work/ctrl_reset_tb.vvp" > "$work/ctrl_reset_tb.log"
cat "$work/ctrl_reset_tb.log"

# no figure means the test did not run to its end
grep -Eq '^unknowns = [0-9]+$' "$work/ctrl_reset_tb.log" || {
  echo "reset test: no unknowns figure in $work/ctrl_reset_tb.log" >&2
  exit 1
}
