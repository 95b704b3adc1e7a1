#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run_flow.sh    Decimator through the stock sky130hd flow
#-------------------------------------------------------------------------------
# Usage: flow/run_flow.sh   (from anywhere; output under build/flow, or under
# the sign-off run's own folder when SIGNOFF_DIR is set)

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# Each sign-off run gets a folder of its own, because two configurations
# run the flow at the same time in CI.
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
  work=$root/build/flow
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs with a long TMPDIR or no TERM.
scratch=$(mktemp -d /tmp/angflow.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
export TMPDIR=$scratch
export TERM=${TERM:-dumb}

rm -rf "$work"
mkdir -p "$work"

# Flow
# make runs in build/flow, so nothing is written into the flow's own tree.
start=$(date +%s)
status=0
(
  cd "$work"
  make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" \
    OPENSTA_EXE="$(command -v sta)" \
    YOSYS_EXE="$(command -v yosys)" \
    finish
) > "$work/flow.log" 2>&1 || status=$?
echo "flow_seconds = $(( $(date +%s) - start ))"
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log"
  echo "ERROR the flow failed (exit $status), see $work/flow.log"
  exit 1
fi

logs=$work/logs/sky130hd/angmod_sinc2/base
results=$work/results/sky130hd/angmod_sinc2/base

# Activity of the routed netlist
# The kit's functional models give each flip-flop a unit delay, so a gated
# register samples its input before the free-running registers change it.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s angmod_sinc2_power_tb \
  -o "$work/power_tb.vvp" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  "$results/6_final.v" "$root/model/angmod_model.sv" "$root/tb/angmod_sinc2_power_tb.sv" \
  > "$work/power_tb.build.log" 2>&1 \
  || { tail -n 20 "$work/power_tb.build.log"; echo "ERROR the netlist bench did not compile"; exit 1; }

# Power at the typical corner
# The flow's own corners are slow and fast, so a separate session reads the
# routed database, its extracted parasitics and the activity of one input
# level with the typical Liberty. Pins without activity from the VCD would get
# default toggle rates, so the annotation must cover nearly every pin.
min_coverage=0.98

power_at() {
  local name=$1 level=$2
  local vcd=$work/power_$name.vcd report=$work/power_$name.rpt
  local errors annotated unannotated watts

  rm -f "$vcd"
  vvp -n "$work/power_tb.vvp" "+xin=$level" "+vcd=$vcd" > "$work/power_$name.sim.log" 2>&1 \
    || { tail -n 20 "$work/power_$name.sim.log" >&2; echo "ERROR the netlist bench failed at $level FS" >&2; return 1; }
  errors=$(sed -n 's/^word_errors = \([0-9][0-9]*\)$/\1/p' "$work/power_$name.sim.log")
  [ "$errors" = 0 ] \
    || { tail -n 20 "$work/power_$name.sim.log" >&2; echo "ERROR netlist words wrong at $level FS" >&2; return 1; }
  [ -s "$vcd" ] || { echo "ERROR no VCD at $level FS" >&2; return 1; }

  RESULTS_DIR=$results \
  SDC_FILE=$root/flow/constraint.sdc \
  TYPICAL_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  VCD_FILE=$vcd \
  VCD_SCOPE=angmod_sinc2_power_tb/dut \
    openroad -no_init -exit -threads 2 "$root/flow/power.tcl" > "$report" 2>&1 \
    || { tail -n 20 "$report" >&2; echo "ERROR the power session failed at $level FS" >&2; return 1; }

  # OpenSTA leaves out the vcd line when no pin was annotated.
  unannotated=$(awk '$1 == "unannotated" && NF == 2 { print $2 }' "$report")
  annotated=$(awk '$1 == "vcd" && NF == 2 { print $2 }' "$report")
  [ -n "$unannotated" ] && annotated=${annotated:-0}
  [[ $annotated =~ ^[0-9]+$ && $unannotated =~ ^[0-9]+$ ]] \
    || { echo "ERROR no annotation counts in $report" >&2; return 1; }
  awk -v hit="$annotated" -v miss="$unannotated" -v least="$min_coverage" \
    'BEGIN { exit !(hit > 0 && hit >= least * (hit + miss)) }' \
    || { echo "ERROR the VCD covers $annotated of $((annotated + unannotated)) pins at $level FS" >&2; return 1; }

  watts=$(awk '$1 == "Total" && NF >= 5 { print $5; found = 1 } END { exit !found }' "$report") \
    || { echo "ERROR no total in $report" >&2; return 1; }
  [[ $watts =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
    || { echo "ERROR total '$watts' in $report" >&2; return 1; }
  awk -v watts="$watts" 'BEGIN { printf "%.3f\n", watts * 1e6 }'
}

power_zero=$(power_at zero 0.0)
power_half=$(power_at half 0.5)

# Figures
# Route violations come from the detailed router's metrics, slacks from the
# final report (worst over both corners, derated), power from the larger of
# the two input levels.
metric() {
  local file=$1 key=$2 value
  [ -s "$file" ] || { echo "ERROR missing $file" >&2; return 1; }
  value=$(jq -er --arg key "$key" '.[$key]' "$file") \
    || { echo "ERROR no $key in $file" >&2; return 1; }
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] \
    || { echo "ERROR $key in $file is '$value'" >&2; return 1; }
  echo "$value"
}

violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "power_zero_uw = $power_zero"
echo "power_half_uw = $power_half"
awk -v zero="$power_zero" -v half="$power_half" \
  'BEGIN { printf "power_uw = %.3f\n", (zero > half) ? zero : half }'
