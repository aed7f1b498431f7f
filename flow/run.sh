#!/usr/bin/env bash
# dll_logic through the stock OpenROAD flow at $FLOW_HOME; prints the flow bench's figures.
# The flow's own `make lvs` fails as installed, so it is not run here.
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work="$project/build/flow"
threads=${FLOW_THREADS:-2}

: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$work"

flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" PROJECT="$project" \
    WORK_HOME="$work" NUM_CORES="$threads" "$@"
}

# place and route, then the kit's DRC on the GDS
flow_make finish >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed, see $work/flow.log"; exit 1; }
flow_make drc >"$work/drc.log" 2>&1 || { tail -20 "$work/drc.log"; echo "DRC run failed, see $work/drc.log"; exit 1; }

# slack per corner and power at typical, from the routed and extracted block
results="$work/results/ihp-sg13g2/dll_logic/base"
PROJECT="$project" RESULTS="$results" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
  REPORT="$work/figures.rpt" openroad -no_init -exit -threads "$threads" "$project/flow/figures.tcl" >"$work/figures.log" 2>&1 \
  || { tail -20 "$work/figures.log"; echo "figures session failed, see $work/figures.log"; exit 1; }

python3 "$project/flow/flow_report.py" "$work"
