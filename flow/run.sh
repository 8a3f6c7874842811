#!/usr/bin/env bash
#----------------------------------------------------------------------
# run.sh  allot_ctrl through the stock flow, then its figures
#----------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"

# two threads, so the flow shares a 2-core CI machine with the simulations
export NUM_CORES=${NUM_CORES:-2}

# flow, synthesis to the routed and filled block; the flow's own make must
# not inherit the flags (-j, jobserver) of a make that runs the tests
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "run.sh: the flow failed, log in $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/allot_ctrl/base
logs=$work/logs/ihp-sg13g2/allot_ctrl/base

# violations left by the detailed router
python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
name = "detailedroute__route__drc_errors"
if name not in metrics:
    sys.exit(f"run.sh: {sys.argv[1]} has no {name}")
print(f"drc_violations = {int(metrics[name])}")
PY

# slack at both corners, check reports and antenna rule
checks=$work/checks
rm -rf "$checks"
mkdir -p "$checks"
RESULTS_DIR=$results CHECKS_DIR=$checks openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    cat "$work/report.log" >&2
    exit 1
}
grep -E '^[a-z_]+ = ' "$work/report.log"
for figure in setup_slack_ns hold_slack_ns antenna_violations; do
    grep -q "^$figure = " "$work/report.log" || { echo "run.sh: no $figure in the report" >&2; exit 1; }
done

# pulse width, slew and capacitance violators
python3 "$root/flow/violations.py" "$checks"
