XSCHEM ?= xschem
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
NGSPICE ?= ngspice
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists stim counter test checkerboard signoff block layout clean
.DELETE_ON_ERROR:

all: setup netlists stim counter

# python packages the post-processing and tests import
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest
	touch $@

netlists: build/netlist/leaves.spice

stim: build/stim/function_pins.sp

# the test-mode counter mapped onto the kit's cells, and its idle view for runs without test mode
counter: build/counter/bagrbl_counter.sp

build/counter/bagrbl_counter.sp: rtl/bagrbl_counter.sv py/map_counter.py
	python3 py/map_counter.py rtl/bagrbl_counter.sv build/counter

build/stim/function_pins.sp: py/make_stim.py $(wildcard py/bagrbl/*.py)
	python3 py/make_stim.py build/stim

# xschem wants a writable home and exits 1 at random when many start at once
build/netlist/%.spice: cells/%.sch $(wildcard cells/sym/*.sym) cells/xschemrc
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x \
	  --rcfile $(CURDIR)/cells/xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

build/netlist/leaves.spice: $(NETLISTS)
	cat $^ > $@

# drawn core: Magic cells and GDS under build/layout, and the replica column's
# schematic for LVS (its estimated RBL wire is left out, the layout has the real one)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/replica_col.gds build/layout/replica_col.spice

build/layout/replica_col.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1 || { tail -n 20 build/layout/magic.log; exit 1; }
	@! grep -i 'error' build/layout/magic.log || exit 1

build/layout/replica_col.spice: spice/replica.sp build/netlist/replica_cell.spice build/netlist/dummy_cell.spice build/netlist/trim_load.spice
	@mkdir -p build/layout
	{ grep -v '^cwire' spice/replica.sp; cat $(filter build/%,$^); } > $@

# product tests: stimulus, waveform reading and measurements
test: setup
	python3 -m pytest -q tests

# the typical-corner checkerboard on transistors (function bench at tt, 1.2 V, 25 C)
checkerboard: all layout
	signoff sim signoff/bagrbl.toml function --corner tt --at vdd=1.2 --at temp=25

signoff: all layout
	signoff run signoff/bagrbl.toml

# one block testbench in its own run folder: make block B=column
block: netlists
	@test -n "$(B)" || { echo "usage: make block B=name"; exit 2; }
	@mkdir -p build/run/block-$(B)
	cp $(SPICEINIT) build/run/block-$(B)/.spiceinit
	cd build/run/block-$(B) && PDK=ihp-sg13g2 $(NGSPICE) -b $(CURDIR)/benches/blocks/$(B).sp > run.log 2>&1; \
	  status=$$?; tail -n 40 run.log; exit $$status

# block benches at the ordinary slow and fast corners and at their crossings with the
# passives, outside CI; the sense amplifier runs its 50 mismatch samples at each corner
CROSSING_CORNERS := ss,ff,ss_cross,ff_cross
# the offset also at the skewed corners sf and fs, where the pair and the latch differ most
OFFSET_CORNERS := ss,sf,fs,ff,ss_cross,ff_cross
.PHONY: crossings

crossings: netlists
	@status=0; \
	for bench in column decoder aon replica_loop sense_offset; do \
	  corners=$(CROSSING_CORNERS); [ $$bench = sense_offset ] && corners=$(OFFSET_CORNERS); \
	  signoff sim benches/blocks/blocks.toml $$bench --corner $$corners -j 3 \
	    --out build/crossings/$$bench > build/crossings-$$bench.log 2>&1 || status=1; \
	  tail -n 4 build/crossings-$$bench.log; \
	done; \
	exit $$status

include model/model.mk

# the model's stage delays at the typical corner; the wake comes from the start of a transistor read
.PHONY: model-params
model-params: all layout
	signoff sim signoff/bagrbl.toml model_params --corner tt --at vdd=1.2 --at temp=25 --out build/model-params
	cp build/model-params/spec/model_params/tt_temp_25.0_vdd_1.2/bagrbl_params.svh model/bagrbl_params.svh

clean:
	rm -rf build
