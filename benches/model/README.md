# Model bench

The real-number model in `model/bagrbl.sv` times a read as the sum of five stage delays, and its other
timing (the end of an access, sleep, wake, the test-mode loop) as a few more. `py/model_bench.py` measures
every one of them at the corner it is run at, from three short block decks in this folder, writes them into
`bagrbl_params.svh` in the run folder, runs the model's access bench `model/tb_access.sv` in Icarus on that
file, and runs one transistor read of the whole macro, the deck of `benches/read.sp`. It prints
`access_error_pct`, the model's access time against the transistors', which the row model_agreement holds
to 10% at every corner.

signoff runs it as the command bench `model` once a corner. Each deck includes `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` in place of its own `.lib` line, leaf netlist and `vdd` parameter, so the drawn core's
extracted cells take part as they do in the macro runs. The SPICE levels, harness and stimulus that a deck
includes are copied into its run folder less the cells that the netlist supplies. A cell that no file
defines stops the bench before ngspice starts.

## Block decks

| Deck | Blocks | Driven by | Figures |
|---|---|---|---|
| `control.sp` | control (`spice/control.sp`), always-on control, the 16 output gates on QEN with one pin load | pin drivers on CLK, A, D, WE, PD; kit inverters on TRIP, RWL, RBLOK | CLK to BUSY for a read and a write, TRIP to BUSY low for each, PD to Q low |
| `read_path.sp` | wordline enable, decoder (`spice/decoder.sp`) with the 16 cells of the rows read, replica column, SE generator, wordline stop, the data column (`spice/column.sp`) into its pin load, 15 more sense amplifiers and precharges | kit inverters on BUSY, address, TRIM | BUSY to RWL, RWL to TRIP, TRIP to se, se to Q at code 2 |
| `replica.sp` | always-on control, wordline enable, the decoder's replica row, replica column, SE generator, wordline stop, divider, 16 sense amplifiers | kit inverters on BUSY, PD, TM, TRIM | RWL to TRIP at codes 0, 1 and 3, TM to the first RWL rise, the loop period at each code |

Every net on a measured path carries the gates that load it in the macro, from control's gates on BUSY,
TRIP and RWL to the sense amplifiers on se and the inverter behind each Q pin, and the wire estimates of
`spice/bagrbl.sp`. TMODE in `replica.sp` is the exception: it lacks the access latch's and the counter's
gates, so the loop starts a little early there. Outputs that no figure crosses, such as WEN, and WLEN and
PRE_N in `control.sp`, carry at most their wire estimate.
The read path is one deck from BUSY to Q because the split at se, which sets the sense amplifier's decision,
depends on the data wordline and the replica path together.

Two reads at code 2 run in `read_path.sp`, of ones and then of zeros, 5 ns apart as in the read bench, so the
second starts on a replica bitline that has had a read cycle's time to recover. Every figure of the deck
comes from the slower of the two. A read that starts with RBL below 95% of the supply, or whose Q does not
hold its word, voids the bench.

In `replica.sp` the test mode's code windows are four read paths long (BUSY to Q, from `read_path.sp`), and the
first window is half as long again for the start-up. The loop period stayed within 1.63 to 1.66 read paths at
the five corners in the runs made while the bench was written, so a window holds about 2.4 periods. Each code's period
is the last whole period over which neither trim pin moved, and the period that follows test-mode entry is
never taken.

## Composed figures

| Parameter | Source |
|---|---|
| `BAGRBL_CLK_TO_BUSY_NS` | `control.sp`, read edge |
| `BAGRBL_BUSY_TO_WL_NS`, `BAGRBL_WL_TO_TRIP_NS_2`, `BAGRBL_TRIP_TO_SE_NS`, `BAGRBL_SE_TO_Q_NS` | `read_path.sp` |
| `BAGRBL_WL_TO_TRIP_NS_0`, `_1`, `_3` | `replica.sp`, reads before test mode |
| `BAGRBL_READ_DONE_NS` | CLK to BUSY, BUSY to RWL and RWL to TRIP at code 2, then TRIP to BUSY low of the read |
| `BAGRBL_WRITE_DONE_NS` | the same with the write's CLK to BUSY and TRIP to BUSY low |
| `BAGRBL_SLEEP_NS` | `control.sp`, PD rising to Q at half supply |
| `BAGRBL_WAKE_NS` | the transistor read, PD falling to the end of the wake reset (RST low) |
| `BAGRBL_LOOP_PERIOD_NS_0` to `_3`, `BAGRBL_LOOP_START_NS` | `replica.sp` |

The se buffer is driven from the trip stage's first inverter, beside the TRIP output, so se leads TRIP and
`BAGRBL_TRIP_TO_SE_NS` is negative at every corner, in the block deck and in the macro alike. Only the sum
from RWL to se enters the access.

The wake has no small deck: VDDP charges through the header into the whole periphery, so it is read from the
transistor read's own waveform. `python3 py/model_bench.py --params-only`, which the bench `model_params`
runs for `make model-params`, writes the parameter file without the model run and takes the wake from the
transistor read stopped at its first clock edge.

Every deck powers VDDP from an ideal source. In the macro VDDP comes through the header and droops during a
read, by 14 mV on 1.08 V when se fires at ss (a scratch run of the read deck with VDDP saved), and the
transistor read's stages come out slower than the decks'. The model's access is therefore short of the
transistors' at every corner, and se to Q, the stage on the sense amplifiers that all fire at once, carries
the largest part of the difference.

## Checks and run time

The bench fails, printing no figure, when a deck or the transistor read stops with an ngspice error, when a
measure finds no event, when a file it includes is missing, and when the model's access is not the sum of the
five stages it wrote, which would mean that Icarus read another parameter file. The three decks took 80 to
110 s of CPU a corner and the transistor read 95 to 130 s, in `signoff sim` runs of the bench at the five
corners, two at a time, on 2026-12-25.
