#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PROJECT_ROOT=$root
export FLOW_RESULTS=$work/results/sky130hd/flip_sequencer/base

# each run starts clean, so no stage is taken from an earlier run
rm -rf "$work"
mkdir -p "$work"

# the platform's DRC deck asks for four threads, so a copy of it runs on one
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" \
    > "$work/timing.log" 2>&1 || { tail -n 40 "$work/timing.log"; exit 1; }

reports=$work/reports/sky130hd/flip_sequencer/base
python3 "$root/flow/figures.py" "$work/timing.log" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"
