#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run_decimator.sh    Decimator bench and reset test in Icarus
#-------------------------------------------------------------------------------
# Usage: tb/run_decimator.sh   (ANGMOD_MODEL may name another model source)

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/decimator
model=${ANGMOD_MODEL:-$root/model/angmod_model.sv}
rtl=("$root/rtl/angmod_clock_gate.sv" "$root/rtl/angmod_sinc2.sv")

[ -f "$model" ] || { echo "ERROR no model source at $model"; exit 1; }
command -v iverilog > /dev/null || { echo "ERROR iverilog not found"; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# Build and run one testbench, then print its figure
# The figure must appear exactly once as an integer, or the bench fails.
run() {
  local top=$1 figure=$2 line
  iverilog -g2012 -s "$top" -o "$work/$top.vvp" "${rtl[@]}" "$model" "$root/tb/$top.sv" \
    > "$work/$top.build.log" 2>&1 \
    || { cat "$work/$top.build.log"; echo "ERROR $top did not compile"; return 1; }
  vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 \
    || { tail -n 20 "$work/$top.log"; echo "ERROR $top did not finish"; return 1; }
  line=$(grep -E "^$figure = " "$work/$top.log" || true)
  [[ $line =~ ^$figure\ =\ [0-9]+$ ]] \
    || { tail -n 20 "$work/$top.log"; echo "ERROR no single $figure line from $top"; return 1; }
  grep '^FAIL\|^unknown output' "$work/$top.log" | head -n 20 || true
  echo "$line"
}

start=$(date +%s)
status=0
run angmod_sinc2_tb failures || status=1
run angmod_sinc2_reset_tb unknown_outputs || status=1
echo "bench_seconds = $(( $(date +%s) - start ))"
exit $status
