#!/bin/bash
# Calibration logic in Icarus: the self-checking bench and the reset test
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: logic_bench.sh WORK_DIRECTORY" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
work=$1
mkdir -p "$work"

run_bench() {
  local top=$1 source=$2 figure=$3
  iverilog -g2012 -o "$work/$top.vvp" -s "$top" "$root/benches/logic/$source" \
    "$root/rtl/lfwake_cal.sv"
  vvp -n "$work/$top.vvp" > "$work/$top.log"
  cat "$work/$top.log"
  # a bench that stopped early prints no count
  if ! grep -Eq "^$figure = [0-9]+$" "$work/$top.log"; then
    echo "$top printed no $figure" >&2
    exit 1
  fi
}

run_bench lfwake_cal_tb lfwake_cal_tb.sv failures
run_bench lfwake_cal_reset_tb lfwake_cal_reset_tb.sv reset_unknowns
