#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base
libs=$flow_home/platforms/ihp-sg13g2/lib

# FRESH RUN
# ORFS does not track its configuration, so every run starts from synthesis.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$(nproc)" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTING VIOLATIONS
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || {
  echo "error: no routing violation count in $logs/5_2_route.json" >&2
  exit 1
}

# SLACK
# The routed layout is timed against the committed SDC with the flow's own
# extracted parasitics, at both corners.
slack=$(SLOW_LIB=$libs/sg13g2_stdcell_slow_1p08V_125C.lib \
  FAST_LIB=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib \
  RESULTS=$results SDC=$root/flow/constraint.sdc \
  openroad -exit -no_init -no_splash "$root/flow/slack.tcl" 2>&1 | tee "$work/slack.log") || {
  echo "error: the slack report failed, see $work/slack.log" >&2
  exit 1
}

worst() {
  awk -v kind="$1" '
    $1 == kind && $3 ~ /^-?[0-9.]+$/ { n++; if (n == 1 || $3 < w) w = $3 }
    END { if (n != 2) exit 1; print w }' <<<"$slack"
}

setup=$(worst setup) || { echo "error: setup slack missing from $work/slack.log" >&2; exit 1; }
hold=$(worst hold) || { echo "error: hold slack missing from $work/slack.log" >&2; exit 1; }

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
