#!/bin/bash
# ctrl through the stock flow into build/flow; the routed netlist as transistor-level cells and as
# an icarus simulation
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
# the routed netlist as an icarus simulation for ngspice's d_cosim (filter_ac), on the kit's
# verilog cell models
iverilog -g2012 -s ctrl_io -o "$work/ctrl.vvp" "$root/benches/ctrl_io.v" \
  "$work/results/ihp-sg13g2/ctrl/base/6_final.v" \
  "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" > "$work/ctrl_vvp.log" 2>&1 || {
  cat "$work/ctrl_vvp.log"; echo "iverilog failed: see $work/ctrl_vvp.log"; exit 1; }
