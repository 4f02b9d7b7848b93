#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# OUTPUT FOLDER
# Steps are rebuilt from scratch, because make does not see a changed
# configuration as a reason to run a step again.
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/flow.log"

# KLayout and the flow's image writer need a writable home.
if [[ -z "${HOME:-}" || ! -w "${HOME:-/nonexistent}" ]]; then
    export HOME="$out/home"
    mkdir -p "$HOME"
fi

# FLOW
start=$(date +%s)
status=0
make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 > "$out/flow.log" 2>&1 || status=$?
wall=$(( $(date +%s) - start ))
if (( status != 0 )); then
    tail -n 30 "$out/flow.log"
    echo "flow failed (make exit $status), see $out/flow.log" >&2
    exit 1
fi

# FIGURES
# Slack comes from reports/.../6_corner_slack.rpt, written by corner_slack.tcl
# in the flow's final report step on the routed design with its extracted
# parasitics: worst setup and hold at the slow and the fast corner, in ns.
# Violations come from the detailed router's metrics (logs/.../5_2_route.json).
python3 - "$out/reports/sky130hd/joisar_sar/base" "$out/logs/sky130hd/joisar_sar/base" "$wall" <<'EOF'
import json
import math
import sys
from pathlib import Path

reports, logs, wall = Path(sys.argv[1]), Path(sys.argv[2]), int(sys.argv[3])


def fail(message):
    print(f"flow figures: {message}", file=sys.stderr)
    sys.exit(1)


slack = {}
try:
    lines = (reports / "6_corner_slack.rpt").read_text().splitlines()
except OSError as error:
    fail(str(error))
for line in lines:
    words = line.split()
    if len(words) != 3 or words[1] not in ("setup", "hold"):
        fail(f"unreadable line in 6_corner_slack.rpt: '{line}'")
    try:
        value = float(words[2])
    except ValueError:
        fail(f"unreadable slack in 6_corner_slack.rpt: '{line}'")
    # OpenSTA gives 1e30 where nothing is constrained.
    if not math.isfinite(value) or abs(value) >= 1e9:
        fail(f"no constrained path behind '{line}'")
    slack[(words[0], words[1])] = value
wanted = [(corner, check) for corner in ("slow", "fast") for check in ("setup", "hold")]
missing = [f"{corner} {check}" for corner, check in wanted if (corner, check) not in slack]
if missing:
    fail(f"6_corner_slack.rpt lacks {', '.join(missing)}")

try:
    metrics = json.loads((logs / "5_2_route.json").read_text())
    violations = metrics["detailedroute__route__drc_errors"]
except (OSError, ValueError, KeyError) as error:
    fail(f"no violation count in 5_2_route.json ({error!r})")
if not isinstance(violations, int) or violations < 0:
    fail(f"unreadable violation count {violations!r}")

for corner, check in wanted:
    print(f"{check}_slack_{corner}_ns = {slack[(corner, check)]:.4f}")
print(f"wall_time_s = {wall}")
print(f"worst_slack_ns = {min(slack[key] for key in wanted):.4f}")
print(f"route_violations = {violations}")
EOF
