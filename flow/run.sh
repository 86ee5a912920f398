#!/bin/bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
run=${SIGNOFF_DIR:-$(mktemp -d /tmp/zoom_flow.XXXXXX)}
run=$(cd "$run" && pwd)/orfs
mkdir -p "$run"

# FLOW
# abc hangs where TMPDIR is long.
start=$(date +%s)
if ! (cd "$run" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" NUM_CORES=2 > "$run/flow.log" 2>&1); then
    tail -n 40 "$run/flow.log" >&2
    echo "flow failed: $run/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s in $run"

# FIGURES
python3 - "$run/logs/ihp-sg13g2/zoom_ctrl/base" "$run/results/ihp-sg13g2/zoom_ctrl/base" <<'PYTHON'
import json, math, sys
from pathlib import Path

logs, results = Path(sys.argv[1]), Path(sys.argv[2])

def metric(name, key):
    path = logs / name
    try:
        value = float(json.loads(path.read_text())[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"{path}: no number for {key} ({error})")
    if not math.isfinite(value):
        sys.exit(f"{path}: {key} is {value}")
    return value

# the final timing's constraints must still hold the derate
final = (results / "6_final.sdc").read_text()
for line in ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"):
    if line not in final:
        sys.exit(f"{results / '6_final.sdc'}: no '{line}'")

print(f"route_violations = {int(metric('5_2_route.json', 'detailedroute__route__drc_errors'))}")
print(f"setup_slack_ns = {metric('6_report.json', 'finish__timing__setup__ws'):.3f}")
print(f"hold_slack_ns = {metric('6_report.json', 'finish__timing__hold__ws'):.3f}")
PYTHON
