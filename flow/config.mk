FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = bagrbl_counter
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/bagrbl_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/counter.sdc
export COUNTER_CLOCKS_TCL = $(FLOW_DIR)/clocks.tcl

# abc is given the faster clock, read from the clock constants rather than the SDC
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '$$1 == "set" && $$2 == "div_clk_period_ns" {print $$3 * 1000}' $(COUNTER_CLOCKS_TCL))
ifeq ($(filter-out 0,$(ABC_CLOCK_PERIOD_IN_PS)),)
  $(error no div_clk_period_ns in $(COUNTER_CLOCKS_TCL))
endif

# both corners timed and repaired in every stage
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# Liberty's fanout limit of 8 holds for the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decaps left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
