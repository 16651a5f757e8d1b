#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Every run starts from synthesis, so that no report of an earlier run can be read.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log" "$work/timing.log"

# STOCK FLOW TO THE ROUTED DESIGN
# Two cores: the machine is shared with the simulations. The flow's make starts clean of the
# calling make's flags: under `make test` (-k, -j 2, --output-sync) it stopped at the
# floorplan with "No rule to make target ... 2_1_floorplan.sdc" and never routed.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow: make failed, see $work/flow.log" >&2; exit 1; }

# SLACK AT EACH CORNER
results="$work/results/ihp-sg13g2/mocvf_cal/base"
FLOW_RESULTS="$results" MOCVF_SDC="$root/flow/constraint.sdc" \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/timing.log" 2>&1 \
    || { tail -n 30 "$work/timing.log" >&2; echo "flow: timing report failed, see $work/timing.log" >&2; exit 1; }
