# counter clocks, read by the flow's constraints and by the osc bench's post-processing
set div_clk_period_ns 2.5
set clk_period_ns 5.0
