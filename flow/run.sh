#!/bin/sh
set -eu
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: $0 OUTPUT_DIR (or set SIGNOFF_DIR)" >&2
  exit 2
fi
root=$(pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SEQ_ROOT="$root" \
    WORK_HOME="$out" NUM_CORES=2 "$@"
}

# FLOW
start=$(date +%s)
flow_make clean_all > /dev/null 2>&1 || true
if ! flow_make finish > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# FIGURES
# The finish metrics hold the worst slack over both corners after routing,
# and the detailed router's own count of violations.
"${PYTHON_EXE:-python3}" - "$out" <<'PYTHON'
import glob
import json
import sys

out = sys.argv[1]
logs = f"{out}/logs/sky130hd/jpt_seq/base"


def metric(stage, key):
    with open(f"{logs}/{stage}.json") as handle:
        data = json.load(handle)
    if key not in data:
        sys.exit(f"{key} missing from {stage}.json")
    return float(data[key])


setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
violations = metric("5_2_route", "detailedroute__route__drc_errors")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {int(violations)}")
PYTHON
