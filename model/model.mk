# real-number model: lint, logic benches, patterns and the access bench
MODEL_BUILD ?= build/model
MODEL_SOURCES := model/bagrbl.sv rtl/bagrbl_counter.sv
# folder holding the bagrbl_params.svh to simulate with, and the trim code of model-access
PARAMS ?= model
CODE ?= 2

.PHONY: model-lint logic patterns model-access

# the file is named for the macro and the module for the model
model-lint:
	verilator --lint-only --timing -Wall -Wno-DECLFILENAME --timescale 1ns/1fs \
	  -I$(PARAMS) --top-module bagrbl_model $(MODEL_SOURCES)

logic:
	bash tests/logic/run.sh all $(MODEL_BUILD)/logic

patterns:
	bash tests/logic/run.sh patterns $(MODEL_BUILD)/patterns

model-access:
	@mkdir -p $(MODEL_BUILD)/access
	iverilog -g2012 -Wall -Wno-timescale -I$(PARAMS) -o $(MODEL_BUILD)/access/tb_access.vvp \
	  $(MODEL_SOURCES) model/tb_access.sv
	vvp -n $(MODEL_BUILD)/access/tb_access.vvp +code=$(CODE)
