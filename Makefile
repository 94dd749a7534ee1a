# noodice build and checks

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := build/netlist/dice_cell.spice build/netlist/sequencer.spice

.PHONY: all netlists layout layout-png generated test check clean

# Fast read and write at typical; prints the access time among the bench's figures
all: netlists
	signoff sim signoff/noodice.toml read --corner tt

netlists: $(NETLISTS)

# Drawn column slice; the script also writes the LVS netlist from the block files
LAYOUT := build/layout/col_slice.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT)

$(LAYOUT): layout/col_slice.tcl netlist/precharge.spice netlist/col_mux.spice netlist/write_driver.spice \
           netlist/sense_amp.spice netlist/dout_latch.spice netlist/col_slice.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/col_slice.tcl < /dev/null

# Picture of the drawn slice for the docs
layout-png: $(LAYOUT)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) doc/col_slice_layout.png

build/netlist/dice_cell.spice: xschem/dice_cell.sch xschem/dice_cell.sym scripts/xschem_netlist.sh
	scripts/xschem_netlist.sh xschem/dice_cell.sch $@

build/netlist/sequencer.spice: rtl/sequencer.sv synth/sequencer.tcl synth/write_spice.py synth/build.sh
	synth/build.sh

# Generated netlists and stimulus must match their generators
generated:
	python3 array/make_array.py
	python3 benches/make_stimulus.py
	python3 benches/make_strike.py
	git diff --exit-code -- array benches

test: netlists
	python3 -m unittest discover -s tests -p 'test_*.py'
	python3 synth/test_write_spice.py
	python3 synth/test_flow_figures.py
	tests/logic/run.sh

check: netlists layout generated test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
