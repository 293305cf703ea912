#!/usr/bin/env bash
# Sign-off command bench 'logic': compiles and runs the calibration controller's
# bench (Icarus Verilog) from the project's root and prints its output; the last
# line is 'failures = N'. Exits non-zero if compiling or running fails, or if the
# bench printed no 'failures = ' line. The compiled bench gets a name of its own
# per process, so runs started side by side don't share a file.
set -euo pipefail

mkdir -p build/rtl
vvp_file="build/rtl/tb_autir_cal.$$.vvp"
trap 'rm -f "$vvp_file"' EXIT
iverilog -g2012 -Wall -o "$vvp_file" rtl/autir_cal.sv rtl/tb_autir_cal.sv
log=$(vvp -n "$vvp_file")
printf '%s\n' "$log"
printf '%s\n' "$log" | tail -n 1 | grep -Eq '^failures = [0-9]+$'
