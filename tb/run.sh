#!/usr/bin/env bash
# Run one cal_sar testbench in Icarus
set -euo pipefail

top=${1:?usage: tb/run.sh TOP}
figure=${2:?usage: tb/run.sh TOP FIGURE}
out=${SIGNOFF_DIR:-build}
mkdir -p "$out"

# Compile the bench with the search and the model's plant
echo "iverilog $top"
iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "tb/$top.sv" rtl/cal_sar.sv model/tiara_model.sv

# Simulate, and fail if the run ended before it printed its figure
vvp -n "$out/$top.vvp" | tee "$out/$top.log"
if ! grep -q "^$figure = [0-9]" "$out/$top.log"; then
    echo "tb/run.sh: $top printed no $figure" >&2
    exit 1
fi
