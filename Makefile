XSCHEM ?= xschem
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
NGSPICE ?= ngspice
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists stim test checkerboard signoff block clean
.DELETE_ON_ERROR:

all: setup netlists stim

# python packages the post-processing and tests import
setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest
	touch $@

netlists: build/netlist/leaves.spice

stim: build/stim/function_pins.sp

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

# product tests: stimulus, waveform reading and measurements
test: setup
	python3 -m pytest -q tests

# the typical-corner checkerboard on transistors (function bench at tt, 1.2 V, 25 C)
checkerboard: all
	signoff sim signoff/bagrbl.toml function --corner tt --at vdd=1.2 --at temp=25

signoff: all
	signoff run signoff/bagrbl.toml

# one block testbench in its own run folder: make block B=column
block: netlists
	@test -n "$(B)" || { echo "usage: make block B=name"; exit 2; }
	@mkdir -p build/run/block-$(B)
	cp $(SPICEINIT) build/run/block-$(B)/.spiceinit
	cd build/run/block-$(B) && PDK=ihp-sg13g2 $(NGSPICE) -b $(CURDIR)/benches/blocks/$(B).sp > run.log 2>&1; \
	  status=$$?; tail -n 40 run.log; exit $$status

clean:
	rm -rf build
