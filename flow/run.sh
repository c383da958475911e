#!/usr/bin/env bash
# flow/run.sh [WORK]: runs the stock OpenROAD flow ($FLOW_HOME, platform asap7) on patap_ctrl from the
# project's root, into WORK (default build/flow), to the end: the target finish builds the routed block's
# 6_final.odb, .spef, .def, .v and .sdc (its final report step) and 6_final.gds (the stream-out), after the
# detailed route that writes reports/.../5_route_drc.rpt.
# Outputs: WORK/results/asap7/patap_ctrl/base/6_final.{odb,spef,sdc,gds,v}, WORK/reports/asap7/patap_ctrl/base/
# 5_route_drc.rpt, WORK/logs/asap7/patap_ctrl/base/*.log.
# NUM_CORES comes from the environment (default 2: the machine is shared). Exits non-zero when any step stops.
# The router's violation count is judged by whoever reads 5_route_drc.rpt, not here: a routed block with
# violations is still a finished flow.
# make redoes only what is out of date against the RTL and the SDC, not against flow/config.mk: after a change of
# the configuration, give a fresh WORK.
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
export NUM_CORES="${NUM_CORES:-2}"

# WORK counts from the caller's folder; the flow runs from the project's root (flow/config.mk's paths count
# from there), so WORK is made absolute first.
work="${1:-build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES="$NUM_CORES" finish

# make stops on a failed step; this guards a target that ends without all of its files.
base="$work/results/asap7/patap_ctrl/base"
for f in "$base"/6_final.{odb,spef,sdc,gds,v}; do
  [[ -s "$f" ]] || { echo "flow/run.sh: missing or empty after the flow: $f" >&2; exit 1; }
done
# The router's report lists one entry a violation: it exists, and is empty when the route is clean.
drc="$work/reports/asap7/patap_ctrl/base/5_route_drc.rpt"
[[ -f "$drc" ]] || { echo "flow/run.sh: missing after the flow: $drc" >&2; exit 1; }
