#!/usr/bin/env bash
# flow: rhotick_ctrl (rtl/rhotick_ctrl.sv) through the stock ORFS flow for ihp-sg13g2, synthesis to detailed
# route and the final report (flow/config.mk, flow/constraint.sdc), then the figures read from the flow's
# own reports:
#   setup_slack_ns, hold_slack_ns  worst at the slow and fast corners, each corner alone, with the derate
#   derate_pct                     the smaller of the late and early derates measured in the final STA
#   route_violations               violations left by detailed routing
# The flow's folders (WORK_HOME) are $SIGNOFF_DIR/orfs, or build/flow without SIGNOFF_DIR, emptied first.
# Needs FLOW_HOME, and make, openroad, yosys, klayout and python3 (with PyYAML, for ORFS) on PATH; no HOME
# or PDK_ROOT (the platform lies in FLOW_HOME). Any failed step, missing report or unread value
# exits non-zero. Two threads (NUM_CORES=2).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
if [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/orfs; else work=$root/build/flow; fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
  "$(cd "$FLOW_HOME" && pwd)"/*) echo "flow: WORK_HOME $work lies inside FLOW_HOME" >&2; exit 1 ;;
esac
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not on PATH" >&2; exit 1; }
done
rm -rf "${work:?}"/*
log=$work/flow.log
# The final report saves its pictures through Qt, which wants a runtime folder: keep it in the work folder.
export XDG_RUNTIME_DIR=$work/xdg
mkdir -m 700 "$XDG_RUNTIME_DIR"
t0=$(date +%s)

# A run from the work folder, so that nothing lands in FLOW_HOME or the repository's sources.
status=0
(cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
  FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish) >"$log" 2>&1 || status=$?
echo "flow: make finish exit $status after $(( $(date +%s) - t0 )) s; log $log"
if [ "$status" -ne 0 ]; then
  tail -n 30 "$log" >&2
  exit 1
fi

python3 - "$work" <<'EOF'
import json, re, sys
from pathlib import Path

work = Path(sys.argv[1])
sub = Path("ihp-sg13g2/rhotick_ctrl/base")
reports, logs = work / "reports" / sub, work / "logs" / sub

def need(path):
    if not path.is_file():
        sys.exit(f"flow: missing {path}")
    return path

# Slack at each corner and the measured derate: flow/final_timing.tcl, run in the final report's session.
slack, derate, corners = {}, [], []
for line in need(reports / "6_rhotick_timing.rpt").read_text().splitlines():
    f = line.split()
    if not f:
        continue
    try:
        if f[0] == "slack" and f[2] == "setup" and f[4] == "hold" and len(f) == 6:
            slack[f[1]] = (float(f[3]), float(f[5]))
        elif f[0] == "derate" and f[2] == "late" and f[4] == "early" and len(f) == 6:
            corners.append(f[1])
            derate += [float(f[3]), float(f[5])]
        elif f[0] != "sdc":
            raise ValueError
    except (IndexError, ValueError):
        sys.exit(f"flow: unparsed line in 6_rhotick_timing.rpt: {line!r}")
for c in ("slow", "fast"):
    if c not in slack or c not in corners:
        sys.exit(f"flow: corner {c} missing from 6_rhotick_timing.rpt")
    # OpenSTA gives 1e30 where a corner has no constrained path: nothing was timed.
    if any(abs(v) > 1e6 for v in slack[c]):
        sys.exit(f"flow: corner {c} has no constrained path (slack {slack[c]})")

# The flow's own final metrics time all its corners at once: they must be the worst of the two corners.
final = json.loads(need(logs / "6_report.json").read_text())
for key, i in (("finish__timing__setup__ws", 0), ("finish__timing__hold__ws", 1)):
    if key not in final:
        sys.exit(f"flow: {key} missing from 6_report.json")
    worst = min(v[i] for v in slack.values())
    if abs(float(final[key]) - worst) > 1e-3:
        sys.exit(f"flow: {key} = {final[key]} is not the worst corner's {worst}")

# Violations after detailed routing: the router's metric, which must agree with its last report.
route = json.loads(need(logs / "5_2_route.json").read_text())
key = "detailedroute__route__drc_errors"
if key not in route:
    sys.exit(f"flow: {key} missing from 5_2_route.json")
violations = int(route[key])
drc = reports / "5_route_drc.rpt"
if drc.is_file():
    listed = len(re.findall(r"^\s*violation type", drc.read_text(), re.M))
    if listed != violations:
        sys.exit(f"flow: 5_route_drc.rpt lists {listed} violations, the metric {violations}")
elif violations:
    sys.exit("flow: violations counted but 5_route_drc.rpt missing")

for c in ("slow", "fast"):
    print(f"flow: {c}: setup {slack[c][0]:.4f} ns, hold {slack[c][1]:.4f} ns")
print(f"setup_slack_ns = {min(s for s, _ in slack.values()):.4f}")
print(f"hold_slack_ns = {min(h for _, h in slack.values()):.4f}")
print(f"derate_pct = {min(derate):.3f}")
print(f"route_violations = {violations}")
EOF
echo "flow: wall time $(( $(date +%s) - t0 )) s"
