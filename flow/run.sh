#!/bin/sh
# trim_sar through the kit's stock OpenROAD-flow-scripts flow (ihp-sg13g2), from the project's root:
#   sh flow/run.sh
# Settings in flow/config.mk, constraints in flow/constraint.sdc. Works in $SIGNOFF_DIR when set
# (sign-off's command bench sar_flow), else in build/flow/; nothing is written in the repository
# outside that folder. Prints, each on its own line:
#   setup_slack_ns = X     worst setup-side slack (setup, recovery, max delay) after routing,
#                          extracted parasitics, over the slow and fast corners
#   hold_slack_ns = Y      the same for hold
#   route_violations = N   detailed routing's DRC violations plus the nets that break the
#                          antenna rule in the flow's check_antennas after detailed routing
# and exits non-zero if a step fails or a report or figure is missing or can't be read.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_DIR=$ROOT/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
PLATFORM=ihp-sg13g2
NICK=trim_sar

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in FLOW_HOME=$FLOW_HOME"
[ -f /opt/signoff/sdc.tcl ] || fail "/opt/signoff/sdc.tcl (read by flow/constraint.sdc) is missing"
mkdir -p "$WORK"
WORK=$(cd "$WORK" && pwd)

# A fresh run every time: results left from an earlier run would let make skip steps.
for d in logs objects reports results; do rm -rf "$WORK/$d/$PLATFORM/$NICK"; done
LOG_DIR=$WORK/logs/$PLATFORM/$NICK/base
REPORTS_DIR=$WORK/reports/$PLATFORM/$NICK/base
RESULTS_DIR=$WORK/results/$PLATFORM/$NICK/base

# From the work folder, so that tools writing into their current folder write there. Two cores.
start=$(date +%s)
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$WORK" NUM_CORES=2 finish) \
        > "$WORK/flow.log" 2>&1; then
    tail -40 "$WORK/flow.log" >&2
    fail "the flow failed; whole log in $WORK/flow.log"
fi
end=$(date +%s)
echo "flow/run.sh: flow finished in $((end - start)) s; log in $WORK/flow.log" >&2

for f in "$RESULTS_DIR/6_final.odb" "$RESULTS_DIR/6_final.gds" "$RESULTS_DIR/6_final.spef" \
         "$REPORTS_DIR/6_corner_slack.rpt" "$LOG_DIR/5_2_route.json" "$LOG_DIR/6_report.json"; do
    [ -s "$f" ] || fail "missing or empty: $f"
done

# Figures: per-corner slack from flow/corner_slack.tcl (run in the final report's session, on the
# extracted parasitics), checked against the flow's own all-corner metrics; violations from the
# detailed-route metrics. Anything missing, non-numeric or unbounded (no timed path) fails.
python3 - "$REPORTS_DIR/6_corner_slack.rpt" "$LOG_DIR/5_2_route.json" "$LOG_DIR/6_report.json" <<'EOF'
import json, math, sys

rpt, route_json, final_json = sys.argv[1:4]

def die(msg):
    sys.exit("flow/run.sh: " + msg)

slack = {}
for line in open(rpt):
    parts = line.split()
    if len(parts) != 4 or parts[0] != "corner":
        die(f"unreadable line in {rpt}: {line.strip()!r}")
    try:
        value = float(parts[3])
    except ValueError:
        die(f"not a number in {rpt}: {line.strip()!r}")
    # OpenSTA gives a huge slack where no path is timed: that is a missing figure, not a pass.
    if not math.isfinite(value) or abs(value) > 1e4:
        die(f"no timed path behind {parts[1]} {parts[2]} ({parts[3]})")
    slack[(parts[1], parts[2])] = value

figures = {}
for kind, metric in (("setup_slack_ns", "finish__timing__setup__ws"),
                     ("hold_slack_ns", "finish__timing__hold__ws")):
    per_corner = {c: slack.get((c, kind)) for c in ("slow", "fast")}
    if None in per_corner.values():
        die(f"{kind} missing for a corner in {rpt}: {per_corner}")
    corner = min(per_corner, key=per_corner.get)
    worst = per_corner[corner]
    final = json.load(open(final_json))
    if metric not in final:
        die(f"{metric} missing from {final_json}")
    if abs(float(final[metric]) - worst) > 0.001:
        die(f"{kind}: corner report {worst} and flow metric {metric} {final[metric]} disagree")
    figures[kind] = (worst, corner, per_corner)

route = json.load(open(route_json))
counts = {}
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
    if key not in route:
        die(f"{key} missing from {route_json}")
    counts[key] = int(route[key])
    if counts[key] < 0:
        die(f"{key} is {counts[key]} in {route_json}")

for kind in ("setup_slack_ns", "hold_slack_ns"):
    worst, corner, per_corner = figures[kind]
    print(f"flow/run.sh: {kind} slow {per_corner['slow']:.4f}, fast {per_corner['fast']:.4f};"
          f" worst at {corner}", file=sys.stderr)
print(f"flow/run.sh: route {counts['detailedroute__route__drc_errors']} DRC violations, "
      f"{counts['detailedroute__antenna__violating__nets']} antenna-violating nets", file=sys.stderr)
print(f"setup_slack_ns = {figures['setup_slack_ns'][0]:.4f}")
print(f"hold_slack_ns = {figures['hold_slack_ns'][0]:.4f}")
print(f"route_violations = {sum(counts.values())}")
EOF
