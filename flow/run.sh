#!/bin/bash
# ctrl through the stock flow into build/flow; the routed netlist as transistor-level cells
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?the stock flow (OpenROAD-flow-scripts) is not set}"
export CTRL_ROOT=$root
export TMPDIR=/tmp
work=$root/build/flow
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=${NUM_CORES:-2} finish > "$work/flow.log" 2>&1 || {
  tail -40 "$work/flow.log"; echo "flow failed: see $work/flow.log"; exit 1; }
python3 "$root/flow/to_spice.py" "$work/results/ihp-sg13g2/ctrl/base/6_final.v" \
  --spef "$work/results/ihp-sg13g2/ctrl/base/6_final.spef" -o "$work/ctrl.spice"
