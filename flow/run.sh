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

# abc can hang under a long TMPDIR when TERM is unset, as in CI, so it gets /tmp.
export TMPDIR=/tmp
flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SEQ_ROOT="$root" \
    WORK_HOME="$out" NUM_CORES=2 "$@"
}

# FLOW
start=$(date +%s)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"
if ! flow_make finish > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log" >&2
  exit 1
fi

# A stage can end without an error and still leave no result, so every file
# that the build or the figures read is checked. The router's DRC report is
# empty when it is clean.
results="$out/results/sky130hd/jpt_seq/base"
reports="$out/reports/sky130hd/jpt_seq/base"
missing() {
  echo "flow left no ${1#"$out"/}" >&2
  exit 1
}
for file in "$results/6_final.odb" "$results/6_final.v" "$reports/6_finish.rpt"; do
  [ -s "$file" ] || missing "$file"
done
[ -f "$reports/5_route_drc.rpt" ] || missing "$reports/5_route_drc.rpt"
echo "flow_seconds = $(( $(date +%s) - start ))"

# FIGURES
# The finish metrics hold the worst slack over both corners after routing,
# and the detailed router's own count of violations.
"${PYTHON_EXE:-python3}" - "$out" <<'PYTHON'
import json
import math
import sys

out = sys.argv[1]
logs = f"{out}/logs/sky130hd/jpt_seq/base"


def metric(stage, key):
    try:
        with open(f"{logs}/{stage}.json") as handle:
            data = json.load(handle)
        value = float(data[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"{stage}.json: {key} not read ({error})")
    if not math.isfinite(value):
        sys.exit(f"{stage}.json: {key} is {value}")
    return value


setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")
violations = metric("5_2_route", "detailedroute__route__drc_errors")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
print(f"route_violations = {int(violations)}")
PYTHON
