#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
config=$root/synth/flow/config.mk

rm -rf "$work"
mkdir -p "$work"
export NOODICE_ROOT=$root

# STOCK FLOW
start=$(date +%s)
if ! make -C "${FLOW_HOME:?FLOW_HOME is not set}" DESIGN_CONFIG="$config" WORK_HOME="$work" \
     NUM_CORES="${NUM_CORES:-$(nproc)}" > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"

# PICTURE
"${PYTHON_EXE:?PYTHON_EXE is not set}" scripts/flow_png.py "$work/sequencer_routed.png" \
  --gds "$work/results/sky130hd/sequencer/base/6_final.gds"

# FIGURES
python3 synth/flow_figures.py "$work"
