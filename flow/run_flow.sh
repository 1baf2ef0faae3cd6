#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      PUFLOC_ROOT="$root" NUM_CORES=1)
logs=$work/logs/sky130hd/pufloc_logic/base

# FLOW
rm -rf "$work" && mkdir -p "$work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: the OpenROAD flow failed" >&2
  exit 1
fi

# ROUTING
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print("route_violations =", int(metrics["detailedroute__route__drc_errors"]))
PY

# TIMING, ANTENNAS AND POWER
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=pufloc_report \
  > "$work/report.log" 2>&1 || { tail -40 "$work/report.log"; echo "flow: the report failed" >&2; exit 1; }

# A missing or non-numeric figure fails the run. Sign-off reads the figures without the
# bench's name.
status=0
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
            antenna_violations logic_power_mw; do
  line=$(grep -E "^flow\.$name = -?[0-9]+(\.[0-9]+)?$" "$work/report.log" || true)
  if [ -z "$line" ]; then
    echo "flow: no figure flow.$name" >&2
    status=1
  else
    echo "${line#flow.}"
  fi
done
exit $status
