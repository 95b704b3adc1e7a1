#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run_flow.sh    Decimator through the stock sky130hd flow
#-------------------------------------------------------------------------------
# Usage: flow/run_flow.sh   (from anywhere; output under build/flow)

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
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
  echo "ERROR the flow failed (exit $status), see build/flow/flow.log"
  exit 1
fi

logs=$work/logs/sky130hd/angmod_sinc2/base
results=$work/results/sky130hd/angmod_sinc2/base

# Power at the typical corner
# The flow's own corners are slow and fast, so a separate session reads the
# routed database and its extracted parasitics with the typical Liberty.
RESULTS_DIR=$results \
SDC_FILE=$root/flow/constraint.sdc \
TYPICAL_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
  openroad -no_init -exit -threads 2 "$root/flow/power.tcl" > "$work/power.rpt" 2>&1 \
  || { cat "$work/power.rpt"; echo "ERROR the power session failed"; exit 1; }

# Figures
# Route violations come from the detailed router's metrics, slacks from the
# final report (worst over both corners, derated), power from power.rpt.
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
power_w=$(awk '$1 == "Total" && NF >= 5 { print $5; found = 1 } END { exit !found }' "$work/power.rpt") \
  || { echo "ERROR no total in build/flow/power.rpt"; exit 1; }

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
awk -v watts="$power_w" 'BEGIN { printf "power_uw = %.3f\n", watts * 1e6 }'
