#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/../.."
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p build/logic

# RTL
iverilog -g2012 -Wall -Wno-timescale -o build/logic/sequencer_tb.vvp rtl/sequencer.sv tests/logic/sequencer_tb.sv
vvp -n build/logic/sequencer_tb.vvp | tee build/logic/sequencer_tb.log
grep -q ', 0 failed$' build/logic/sequencer_tb.log

# SYNTHESISED NETLIST
iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0 -o build/logic/sequencer_gates_tb.vvp \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" build/synth/sequencer.v tests/logic/sequencer_tb.sv
vvp -n build/logic/sequencer_gates_tb.vvp | tee build/logic/sequencer_gates_tb.log
grep -q ', 0 failed$' build/logic/sequencer_gates_tb.log
