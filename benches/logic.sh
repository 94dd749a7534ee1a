#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# RTL
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_rtl.vvp" \
  rtl/sequencer.sv tests/logic/sequencer_reset_tb.sv
vvp -n "$work/reset_rtl.vvp" > "$work/reset_rtl.log"

# SYNTHESISED NETLIST
# The kit's functional models are used, so x-pessimism of the mapped gates is seen too.
iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0 -o "$work/reset_gates.vvp" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" build/synth/sequencer.v tests/logic/sequencer_reset_tb.sv
vvp -n "$work/reset_gates.vvp" > "$work/reset_gates.log"

# MODEL BENCH
# Reads, writes, resets and clock shapes around the real-number model, with the
# block figures of the typical corner
iverilog -g2012 -Wall -Wno-timescale -I model -o "$work/model_tb.vvp" \
  rtl/sequencer.sv model/noodice_model.sv tests/logic/noodice_model_tb.sv
vvp -n "$work/model_tb.vvp" +params=model/params_tt.txt > "$work/model_tb.log"
failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$work/model_tb.log")
if [[ -z $failures ]]; then
  echo "logic: the model bench printed no count" >&2
  exit 1
fi
echo "failures = $failures"

# FIGURE
rtl=$(sed -n 's/^reset_unknowns = \([0-9]\+\)$/\1/p' "$work/reset_rtl.log")
gates=$(sed -n 's/^reset_unknowns = \([0-9]\+\)$/\1/p' "$work/reset_gates.log")
if [[ -z $rtl || -z $gates ]]; then
  echo "logic: a reset run printed no count" >&2
  exit 1
fi
echo "reset_unknowns_rtl = $rtl"
echo "reset_unknowns_gates = $gates"
echo "reset_unknowns = $(( rtl + gates ))"
