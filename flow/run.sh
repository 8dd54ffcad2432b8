#!/usr/bin/env bash
# Controller through the stock ORFS flow on sky130hd, then slack and violations from the routed result
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# Two cores at most, because other runs share the machine
cores=$(nproc)
limit=${FLOW_CORES:-2}
if (( cores > limit )); then cores=$limit; fi

# Fresh run, since ORFS steps are incremental
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
        NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/orfs/results/sky130hd/controller/base
reports=$work/orfs/reports/sky130hd/controller/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [[ -s $file || $file == *.rpt && -f $file ]] || { echo "flow: $file missing" >&2; exit 1; }
done

RESULTS_DIR=$results REPORTS_DIR=$reports FLOW_SOURCE=$root/flow \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    tail -40 "$work/report.log" >&2
    echo "flow: reading the routed result failed, see $work/report.log" >&2
    exit 1
}
grep -E '^[a-z0-9_]+ = ' "$work/report.log"
for figure in route_violations setup_slack_ns hold_slack_ns; do
    grep -q "^$figure = " "$work/report.log" || { echo "flow: no $figure in $work/report.log" >&2; exit 1; }
done
