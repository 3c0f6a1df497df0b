# bagrbl real-number model

`model/bagrbl.sv` holds `bagrbl_model`, an event-driven SystemVerilog model of the whole macro with the
pins of the transistor netlist (CLK, A[3:0], D[15:0], WE, PD, TRIM[1:0], TM, Q[15:0]). Its timing is a set
of stage delays in ns, read as macros from `bagrbl_params.svh` on the include path. The test-mode counter
is the RTL itself (`rtl/bagrbl_counter.sv`), instantiated unchanged, so the model simulates in Icarus
(`iverilog -g2012`) and lints in Verilator (`make model-lint`).

## Stage delays

| Macro | From | To |
|---|---|---|
| `BAGRBL_CLK_TO_BUSY_NS` | CLK at half supply | access latch set (BUSY) |
| `BAGRBL_BUSY_TO_WL_NS` | BUSY | replica wordline at half supply |
| `BAGRBL_WL_TO_TRIP_NS_0` to `_3` | replica wordline | trip output, at each trim code |
| `BAGRBL_TRIP_TO_SE_NS` | trip output | se at the far sense amplifier |
| `BAGRBL_SE_TO_Q_NS` | se | the slowest Q pin at half supply |
| `BAGRBL_READ_DONE_NS`, `BAGRBL_WRITE_DONE_NS` | CLK | BUSY low after a read or a write |
| `BAGRBL_SLEEP_NS` | PD rising while idle | Q held at 0, periphery off |
| `BAGRBL_WAKE_NS` | PD falling | end of the wake reset |
| `BAGRBL_LOOP_PERIOD_NS_0` to `_3` | | test-mode loop period at each trim code |
| `BAGRBL_LOOP_START_NS` | test-mode entry | the loop's first rising edge |

The read access at code c is the sum of the first five rows,
CLK_TO_BUSY + BUSY_TO_WL + WL_TO_TRIP_c + TRIP_TO_SE + SE_TO_Q. The committed `model/bagrbl_params.svh`
holds typical values set by hand; `make model-params` replaces them with values from block simulations.

## Behaviour

A rising CLK starts an access when the macro is awake, idle, out of test mode and PD and TM are both 0.
A, D, WE and TRIM are captured at the edge. The model does not check the hold of A, D and WE. A write
stores D at once and leaves Q as it was. A read puts the addressed word on Q one access time after the
edge. The access ends READ_DONE or WRITE_DONE after the edge, and every edge before that is ignored. An
edge at exactly the end of an access, or of the wake reset, is taken.

PD is taken only while idle, so an access in flight completes first. From then on CLK and TM are
ignored, and SLEEP_NS later the periphery is off and Q is 0. The array keeps its data. When PD falls, the
wake reset runs for WAKE_NS and clears the output latch and the counter. Q stays 0 until the next read,
and only a rising edge after the reset starts an access, so CLK held high across the sleep starts nothing.

TM at 1 enters test mode once the macro is idle and awake. The replica loop starts LOOP_START_NS after
entry and runs at the period of the current trim code. A divide-by-four clocks the counter (clk = CLK,
div_clk = divided loop, enable = test mode and awake, window = A) and Q shows the count. When TM falls, Q
is 0 until the next read.

An unknown address, write enable or trim code on an access makes the read's Q unknown, and an unknown
address or write enable on a write makes every word that it may have written unknown. While the header is
off the counter's enable is unknown, so its registers are known again only after the wake reset.

## Counter window

The window opens on the third CLK edge after test-mode entry, or two CLK edges after the divided clock's
first edge has come back if that is later, and closes exactly 2^A CLK edges later. The count is the number
of divided edges inside the window, to within one, and saturates at 65535.

## Probes

| Signal | Meaning |
|---|---|
| `busy` | BUSY: CLK_TO_BUSY after an accepted edge until DONE |
| `tmode` | test mode entered |
| `loop`, `div_clk` | replica loop and the divided clock |
| `counter_enable`, `count` | the counter's enable and output |
| `periphery`, `wake_reset` | header on, wake reset running |

## Benches

| Command | Bench | Prints |
|---|---|---|
| `bash tests/logic/run.sh bench [folder]` | `tests/logic/tb_logic.sv`: reads, writes, busy edges, unknown inputs, power-down and wake, loop periods, count windows, saturation | `failures = N` |
| `bash tests/logic/run.sh reset [folder]` | `tests/logic/tb_reset.sv`: three power-ups with PD at 1 and every input driven, one with test mode across the release, one with CLK high across it | `reset_unknowns = N` |
| `bash tests/logic/run.sh [folder]` or `make logic` | both of the above | both figures |
| `make patterns` | `tests/logic/patterns.sv`: walking one and zero, March C- on zeros and on a checkerboard, read after write to the same and the next word, every edge at the previous access's DONE | one error count a pattern |
| `make model-access CODE=c PARAMS=folder` | `model/tb_access.sv`: two words of opposite data read in turn, CLK to the last Q bit changing, the worse of two reads | `access_ns = X` |

The folder defaults to `$SIGNOFF_DIR`, then `build/logic`, and `MODEL_PARAMS` names another folder holding
`bagrbl_params.svh`. The trim code of `tb_access` comes from the plusarg `+code=c`, else from the define
`BAGRBL_TRIM_CODE`, else 2. Outside make it runs as

```
iverilog -g2012 -Wno-timescale -I FOLDER -o tb_access.vvp model/bagrbl.sv rtl/bagrbl_counter.sv model/tb_access.sv
vvp -n tb_access.vvp +code=2
```

where FOLDER holds `bagrbl_params.svh`. A read that does not toggle every bit, or returns the wrong word,
stops the bench with a non-zero exit and no figure.
