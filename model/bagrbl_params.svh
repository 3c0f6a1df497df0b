// typical-corner values (tt, 1.2 V, 25 C), set by hand until `make model-params` regenerates this file from block simulations
`define BAGRBL_CLK_TO_BUSY_NS 0.45
`define BAGRBL_BUSY_TO_WL_NS 0.50
`define BAGRBL_WL_TO_TRIP_NS_0 0.18
`define BAGRBL_WL_TO_TRIP_NS_1 0.22
`define BAGRBL_WL_TO_TRIP_NS_2 0.26
`define BAGRBL_WL_TO_TRIP_NS_3 0.30
`define BAGRBL_TRIP_TO_SE_NS 0.20
`define BAGRBL_SE_TO_Q_NS 0.55
`define BAGRBL_READ_DONE_NS 3.10
`define BAGRBL_WRITE_DONE_NS 3.30
`define BAGRBL_SLEEP_NS 1.00
`define BAGRBL_WAKE_NS 6.00
`define BAGRBL_LOOP_PERIOD_NS_0 2.22
`define BAGRBL_LOOP_PERIOD_NS_1 2.27
`define BAGRBL_LOOP_PERIOD_NS_2 2.34
`define BAGRBL_LOOP_PERIOD_NS_3 2.41
`define BAGRBL_LOOP_START_NS 4.00
