#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
export SKY130_HD_LIB=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export TMPDIR=/tmp

ports="CLK RST_N CSB WEB SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 RDONE
PCH_REQ WL_REQ SAE_EN WDEN FAST_TAP RA0 RA1 RA2 RA3 SEL0 SEL1 SEL2 SEL3 DW0 DW1 DW2 DW3"

mkdir -p build/synth build/netlist
rm -f build/synth/sequencer.v build/netlist/sequencer.spice

# SYNTHESIS
yosys -q -l build/synth/yosys.log -c synth/sequencer.tcl

# SPICE SUBCIRCUIT
python3 synth/write_spice.py build/synth/sequencer.v "$kit/spice/sky130_fd_sc_hd.spice" \
  build/netlist/sequencer.spice --ports "$ports"

echo "synth: wrote build/synth/sequencer.v and build/netlist/sequencer.spice"
