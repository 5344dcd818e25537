#!/bin/bash
# Flow bench of the calibration FSM

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/pawgap_cal
results=$work/results/ihp-sg13g2/pawgap_cal/base
corners=(slow_1p08V_125C fast_1p32V_m40C)

# Run the flow unless a finished run has the same inputs
bash "$root/flow/run.sh" --reuse >&2 || { echo "error: the flow failed" >&2; exit 1; }

# Read the run under a shared lock, so that no new flow empties the folder meanwhile
exec 9> "$root/build/flow/pawgap_cal.lock"
flock -s 9 || { echo "error: no lock on build/flow/pawgap_cal.lock" >&2; exit 1; }
stamp=$(bash "$root/flow/run.sh" --stamp) || { echo "error: the inputs could not be read" >&2; exit 1; }
if [ ! -f "$work/inputs.sha256" ] || [ "$(cat "$work/inputs.sha256")" != "$stamp" ]; then
  echo "error: the run in $work does not match the current inputs" >&2
  exit 1
fi

# Keep the reports beside the bench's own log
if [ -n "${SIGNOFF_DIR:-}" ]; then
  mkdir -p "$SIGNOFF_DIR/flow"
  cp -r "$work/timing" "$work/drc.lyrdb" "$work/reports/ihp-sg13g2/pawgap_cal/base/5_route_drc.rpt" \
    "$SIGNOFF_DIR/flow/" 2>/dev/null
fi

# Read the figures, failing on any report that is missing or unread
python3 - "$work" "${corners[@]}" <<'PYTHON'
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

work = Path(sys.argv[1])
corners = sys.argv[2:]
base = "ihp-sg13g2/pawgap_cal/base"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# Count the detailed router's violations
try:
    metrics = json.loads((work / "logs" / base / "5_2_route.json").read_text())
    routed = int(metrics["detailedroute__route__drc_errors"])
except (OSError, ValueError, KeyError, TypeError) as error:
    fail(f"no violation count from the detailed router ({error})")

# Count the KLayout deck's markers and check them against its own total
try:
    markers = len(ElementTree.parse(work / "drc.lyrdb").getroot().findall("./items/item"))
    total = re.search(r"^Number of DRC errors: (\d+)$", (work / "drc.log").read_text(), re.M)
except (OSError, ElementTree.ParseError) as error:
    fail(f"no KLayout report ({error})")
if total is None or int(total.group(1)) != markers:
    fail("the KLayout report and its log disagree")
print(f"detailed router: {routed} violations, KLayout deck: {markers} violations", file=sys.stderr)

# Take the worst slack of both corners
slack = {"max": [], "min": []}
for corner in corners:
    try:
        log = (work / "timing" / corner / "sta.log").read_text()
    except OSError as error:
        fail(f"no timing log at {corner} ({error})")
    for check in slack:
        found = re.findall(rf"^worst slack {check} (-?\d+(?:\.\d+)?)$", log, re.M)
        if len(found) != 1:
            fail(f"no {check} slack at {corner}")
        slack[check].append(float(found[0]))
        print(f"{corner}: worst {'setup' if check == 'max' else 'hold'} slack {found[0]} ns", file=sys.stderr)

print(f"drc_violations = {routed + markers}")
print(f"setup_slack_ns = {min(slack['max']):.3f}")
print(f"hold_slack_ns = {min(slack['min']):.3f}")
PYTHON
