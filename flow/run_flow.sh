#!/usr/bin/env bash
# Sequencer through the stock ORFS flow, then its routed timing at the slow and the fast corner.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$root/build/flow"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
mkdir -p "$work"

# a variable as the flow sets it from config.mk
setting() {
  local value
  value="$("${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")"
  if [[ -z "$value" ]]; then
    echo "run_flow: the flow does not set $1" >&2
    exit 1
  fi
  echo "$value"
}

results="$(setting RESULTS_DIR)"
logs="$(setting LOG_DIR)"

# The flow's own rules do not see a changed config.mk or SDC, so a stale build starts over.
for input in "$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/rtl/arkos_clock_gate.sv "$root"/rtl/arkos_sequencer.sv; do
  if [[ -e "$results/6_final.odb" && "$input" -nt "$results/6_final.odb" ]]; then
    rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
    break
  fi
done

# place and route; make lvs is left out, since the platform's deck cannot read the cells' CDL
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "run_flow: the ORFS flow failed, see $work/flow.log" >&2
  exit 1
fi

# "name = N" from a log, or a failure if the figure is missing
figure() {
  local value
  value="$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2" | tail -n 1)"
  if [[ -z "$value" ]]; then
    echo "run_flow: no '$1' in $2" >&2
    exit 1
  fi
  echo "$value"
}

# one corner loaded at a time, from the flow's own Liberty
declare -A setup hold
for corner in slow fast; do
  liberty="$(setting "${corner^^}_LIB_FILES")"
  if ! LIBERTY="$liberty" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" SDC="$root/flow/constraint.sdc" \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
    echo "run_flow: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
    exit 1
  fi
  setup[$corner]="$(figure setup_slack_ns "$work/timing_$corner.log")"
  hold[$corner]="$(figure hold_slack_ns "$work/timing_$corner.log")"
done

violations="$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json")" || { echo "run_flow: no DRC count in $logs/5_2_route.json" >&2; exit 1; }

for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
echo "route_violations = $violations"
