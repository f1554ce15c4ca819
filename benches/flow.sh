#!/usr/bin/env bash
# Stock ORFS flow of xo_qualifier on sky130hd, then its route violations and corner slacks
set -euo pipefail

root=$(pwd)
work="$root/build/flow"
orfs=(make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# ORFS variable from flow/config.mk and the platform
orfs_variable() {
    local line
    line=$("${orfs[@]}" -s "print-$1" 2>/dev/null | grep "^$1: ") || { echo "flow: ORFS gives no $1" >&2; exit 1; }
    echo "${line#*: }"
}

# fresh run on two threads
# Outputs, GDS and ODB included, stay under build/flow. The log is kept out of stdout, where
# only figures belong.
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" NUM_CORES=2 >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: ORFS run failed, see build/flow/flow.log" >&2
    exit 1
fi
results=$(orfs_variable RESULTS_DIR)
logs=$(orfs_variable LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
    [[ -s $file ]] || { echo "flow: missing $file" >&2; exit 1; }
done

# detailed-route violations
python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
EOF

# slacks, one corner's Liberty a session
for corner in slow fast; do
    libraries=$(orfs_variable "${corner^^}_LIB_FILES")
    SLACK_CORNER=$corner SLACK_LIB_FILES=$libraries SLACK_RESULTS=$results \
        openroad -no_init -no_splash -threads 2 -exit flow/slack.tcl >"$work/slack_$corner.log" 2>&1 \
        || { cat "$work/slack_$corner.log" >&2; exit 1; }
    for check in setup hold; do
        grep -E "^${check}_slack_${corner}_ns = -?[0-9.]+$" "$work/slack_$corner.log" \
            || { echo "flow: no $check slack at the $corner corner" >&2; exit 1; }
    done
done
