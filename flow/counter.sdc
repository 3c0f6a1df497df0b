source $::env(COUNTER_CLOCKS_TCL)

create_clock -name clk -period $clk_period_ns [get_ports clk]
create_clock -name div_clk -period $div_clk_period_ns [get_ports div_clk]

# the domains meet only through two-register synchronisers
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks div_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# enable's release is asynchronous to both clocks. At the release only the first
# stages of its synchronisers (armed_meta, running) load a new value, and every
# other register reloads its reset value until the release has passed them, so
# no recovery or removal check applies.
set_false_path -from [get_ports enable]

# window is set before test mode and held while a count runs
set_false_path -from [get_ports window*]

# the tester reads count long after the window has closed
set_false_path -to [get_ports count*]

# kit-cell drivers inside the macro, and the Q select's inputs as load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]
