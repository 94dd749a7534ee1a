#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
kit_cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
cd "$work"

# The decks name the corner's header and cells by these names
[[ $header -ef header.spice ]] || cp "$header" header.spice
[[ $netlist -ef cells.spice ]] || cp "$netlist" cells.spice

spice() {
  if ! ngspice -b "$1" > "$2" 2>&1 || grep -q -i '^error' "$2"; then
    tail -20 "$2" >&2
    echo "model: $1 failed, see $work/$2" >&2
    exit 1
  fi
}

# BLOCK RUNS
# The blocks are wired by the deck itself, not through the top netlist. The kit's
# library follows the corner's cells for the pin and SEL buffers, and ngspice skips
# its copies of the cells that are already defined.
sed "s|^\.include cells\.spice$|.include cells.spice\n.include $kit_cells|" "$root/benches/model_blocks.sp" > blocks.sp
grep -q "^\.include $kit_cells$" blocks.sp
spice blocks.sp blocks.log
python3 "$root/benches/model_blocks.py" --dir "$work" > params.txt
echo "vdd = ${SIGNOFF_VDD:?SIGNOFF_VDD is not set}" >> params.txt

# MODEL
iverilog -g2012 -Wall -Wno-timescale -I "$root/model" -o model.vvp \
  "$root/rtl/sequencer.sv" "$root/model/noodice_model.sv" "$root/model/model_read_tb.sv"
vvp -n model.vvp +params=params.txt +start=checkerboard > model.log

# TRANSISTOR READ
# The top is not a cell of the configuration, because a cell named noodice would take
# the place of every macro deck's own array variant. Its body comes from the top netlist
# without its includes, and its blocks and kit cells as in the block runs.
grep -v '^\.include' "$root/netlist/noodice.spice" > top.spice
sed -e "s|^\.include netlist/noodice\.spice$|.include header.spice\n.include cells.spice\n.include $kit_cells\n.include top.spice\n.option bypass=1 klu|" \
    -e "s|^\.include \([ab]\)|.include $root/\1|" \
    "$root/benches/model_read.sp" > read.sp
grep -q '^\.include top\.spice$' read.sp
spice read.sp read.log
python3 "$root/benches/measure.py" model_read --dir "$work" --plan "$root/benches/stimulus/model_read.json" > read.txt

# FIGURES
cat params.txt
sed -n 's/^\([a-z_]\+ = \)/model_\1/p' model.log
python3 "$root/benches/model_error.py" model.log read.txt
