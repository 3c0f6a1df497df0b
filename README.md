# bagrbl

bagrbl is a 16-word by 16-bit single-port SRAM hard macro for a wearable health-monitor chip, on IHP SG13G2
with sg13_lv devices, for 1.08 to 1.32 V and 0 to 85 C. A replica bitline times every read. The periphery
sits behind a PMOS header and is powered down between sensor samples while the array keeps its data. In test
mode the replica path closes into a self-oscillating ring whose divided frequency, with the standby current,
forms a signature of the die's read margin.

Every block is on transistors: leaf cells are xschem schematics in `cells/`, the levels above them are
hand-written SPICE in `spice/`, and the testbenches are plain ngspice decks in `benches/`. The schematics
were first written by a script that is not part of the project; the `.sch` files are the maintained sources
now and are edited as schematics. The core (replica column with its trim load, SE generator, one column's
precharge and sense amplifier) is also drawn in Magic from `layout/core.tcl`, described in
`doc/layout.rst`.

## Block diagram

```
                 A[3:0]              D[15:0]  WE
                   |                    |
  CLK ---> control (edge detector, registers, dummy register, access latch, wlen delay)
  PD  --.      |  wlen          | prech_n, wen, rd
  TM  --+      v                v
        |   decoder ====> 16 x 16 array ===================> replica column + trim load (TRIM[1:0])
        |   (predecoders,   | bitlines                          | RBL
        |    row drivers,   v                                   v
        |    clamps)      precharge, write driver,          SE generator -- TM closes the ring
        |                 StrongARM sense amplifier <-- se -----'      |
        |                   | bit                               divide by 4 --> counter (CLK, A)
        v                   v                                                     | count
  always-on (VDD): header, sleep latch, wake reset, clamp drive, Q select <-------'  ---> Q[15:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access. Ignored while asleep, in test mode, after test mode until RBL has recovered, while an access is busy, and until it has been low once after a wake. Edges during the wake reset, up to about 9 ns after PD falls, are ignored, and a write there is lost. The shortest cycle is 5.5 ns. In test mode it is the counter's window clock, with a period of at least 5.0 ns. |
| A[3:0] | in | Word address, captured at CLK. Must be stable from the falling CLK edge before the rising edge that takes it until CLK falls again. In test mode it sets the counter's window to 2^A clock cycles. |
| D[15:0] | in | Write data, captured at CLK. The data registers are clocked only on writes. Must be stable from the falling CLK edge before the rising edge that takes it until CLK falls again. |
| WE | in | 1 writes D, 0 reads. Captured at CLK. Must be stable from the falling CLK edge before the rising edge that takes it until CLK falls again. |
| PD | in | 1 powers the periphery down once no access is in flight. It must be 1 while VDD ramps up. After PD falls, the first access is taken on the first rising CLK edge after the wake reset, which lasts up to about 9 ns (CLK row). |
| TRIM[1:0] | in | Replica load code. Code 0 is the lightest; the default is 2. It may change while the macro is idle or in test mode. |
| TM | in | 1 selects test mode once idle; the replica ring runs and its divided frequency is counted. |
| Q[15:0] | out | Data of the last read, held through writes; the count in test mode; 0 while asleep and after test mode until the next read. |
| VDD | supply | Always-on control and the header's source. |
| VDDA | supply | The array cells alone; tied to VDD on the chip. |
| VSS | ground | Common ground. |

The wake reset ended about 8.7 ns after PD fell at ss, 1.08 V, 85 C (wake bench through `signoff sim` on
the circuit of 014b1ec, drawn core extracted). The wake bench clocks rising edges 3, 6, 9 and 12 ns after
PD falls. In the saved Q waveforms of its 10 runs in the clean-clone run of eee9c68 (1.08 V, every corner
at 0 and 85 C, circuit of 0416fb6, drawn core extracted), no Q bit rose before 11.18 ns, so no run read on
the edge at 6 ns, and the first Q bit rose 2.2 to 3.6 ns after the edge at 9 ns.

## Test mode and the counter

In test mode the replica bitline and the SE generator close into a ring. Its frequency, divided by four, is
counted over a window of tester clocks, and the count appears on Q. A tester measures one trim code as
follows.

| Step | Pins |
|---|---|
| Wake the macro | PD = 0 |
| Choose the code and the window | TRIM[1:0] = code, A[3:0] = window exponent, both static until the count is read |
| Start | TM = 1, then a free-running CLK with a period of at least 5.0 ns |
| Read | Q[15:0], once 2^A + 4 CLK cycles and six divided periods have passed since TM rose (the synchroniser and the carries take the divided periods) |
| Next code | TM = 0, which clears the counter and returns Q to 0, then change TRIM or A and raise TM again |

The window opens on the third rising CLK edge after test mode starts, or two edges after the divided
loop's first edge if that is later, and lasts exactly 2^A CLK cycles. Every rising edge of the divided
loop inside the window is counted, to within one because of the synchronisers, so the loop frequency is
4 · count / (2^A · T_CLK). While the window is open Q is not a valid count, since each four-bit carry
arrives one divided period late. It is final at the read time above and is held until TM falls. It
saturates at 65535, and a count of 65535 means that the window was too long for the code. The divided
frequency is at most 165.3 MHz (ff, 1.32 V, 0 C, code 0, osc in the clean-clone run of 0416fb6, drawn core
extracted), so 2^A · T_CLK must stay below about 396 us; with a 10 MHz tester clock A may be at most 11. The
window should last at least two divided periods, about 30 ns at ss, 1.08 V (loop period 3.70 ns at code 0
in the same run).

The counter is `rtl/bagrbl_counter.sv`: a window timer on CLK, two-register synchronisers from CLK into the
divided clock's domain and from there back, and a 16-bit saturating count with a registered carry every
four bits. It is held in reset while TM is 0 or the macro sleeps. In the transistor-level macro it is
Yosys's mapping of the RTL onto the kit's standard cells (`make counter`, written by `py/map_counter.py`
into `build/counter`, not committed), clocked by CLK gated with test mode and by a buffered divider output.
The benches in which test mode never starts (function, read, split, energy, wake, pd_race, trim) take its
idle view from the same mapping instead: its outputs tied low by the kit's tie cells, as the reset holds
them, and each input loaded with the mapped cells' pin capacitance from the kit's typical Liberty. The
osc, osc_codes, modes and standby benches run the mapped counter. The counter's timing is closed by
`flow/` in the kit's stock OpenROAD flow; the one clock constant (`flow/clocks.tcl`, a 2.5 ns divided
clock) is read by the flow's constraints and by the osc bench's counter margin.

## Real-number model

`model/bagrbl.sv` (`bagrbl_model`, with the macro's pins) is a real-number SystemVerilog model of the
whole macro. A read's access time is the sum of five stage delays: CLK to BUSY, BUSY to the replica
wordline, the replica wordline to the trip at the trim code, the trip to se, and se to the slowest Q pin.
The end of an access, power-down, the wake reset and the test-mode loop period at each code are further
delays, and the counter inside it is the RTL itself. The delays are read from `bagrbl_params.svh`.
`model/README.md` describes its behaviour and benches.

The bench `model` measures every delay at the corner it runs at, from three block decks in
`benches/model/` (control, the read path from BUSY to Q, the replica column at each code and in test mode),
writes its own `bagrbl_params.svh`, runs the model's read in Icarus (`model/tb_access.sv`) and one
transistor read of the whole macro (the read bench's deck), and prints access_error_pct for the row
model_agreement. The wake reset has no small deck, so its delay comes from the first nanoseconds of that
transistor read. The committed `model/bagrbl_params.svh` holds the typical corner (tt, 1.2 V, 25 C) and is
generated by `make model-params`; the logic bench, the reset test and the long patterns use it.

| Pattern (`make patterns`) | Reads | Errors |
|---|---|---|
| walking one | 4096 | 0 |
| walking zero | 4096 | 0 |
| March C-, all-zero background | 80 | 0 |
| March C-, checkerboard background | 80 | 0 |
| read after write, same word, shortest cycle | 64 | 0 |
| read after write, next word, shortest cycle | 80 | 0 |

The patterns ran on the model with the committed typical parameters (`make patterns` on the tree of
0416fb6). Each edge comes at the previous access's end (READ_DONE or WRITE_DONE), the shortest cycle that
the model accepts, and each read's word is checked on Q 0.1 ns after its own access time. A read's word
reaches Q after BUSY has fallen (access 2.13 ns, READ_DONE 1.99 ns at tt, model bench in the clean-clone
run of 0416fb6, block decks with the drawn core extracted), so it is still on Q when the next read's edge
comes. The patterns check the model's sequencing and the array's addressing, not the transistors' timing.

model_agreement compares the default trim code alone, as the access_time row reads it. The replica delays
of codes 0, 1 and 3 come from the replica deck and are not compared with a transistor read.

## Results

The macro's rows are simulated with the drawn core extracted: the precharge, sense amplifier, SE
generator and the whole replica column (its cells, trim load, RBL precharge and wire) come from
`signoff/core.toml`'s layouts through their `layout` keys in `signoff/bagrbl.toml`. Everything else is
schematic (leaf cells netlisted from xschem, SPICE levels above them, estimated wire loads), which is why
`signoff` reports the macro's rows as met on the schematic. The model, logic and flow rows come from
command benches whose figures signoff takes as printed. Every figure in the table below comes from the
clean-clone `.ci/run` of commit 0416fb6 on 2026-12-26, which ended SIGNOFF OPEN with every row met but
signature_fit, whose fit is not built yet. Every macro bench loads each Q with 20 fF and one sg13g2_inv_2
input.

| Row | Limit | Figure | Case | Status |
|---|---|---|---|---|
| access_time (read.access_ns, 1.08 V, 0 and 85 C) | at most 4.5 ns | 3.54 ns worst of 10 runs | ss, 0 C | met |
| access_time_stretch | at most 3.0 ns | 3.54 ns | ss, 0 C | missed (stretch, gates nothing) |
| split (split.split_mv, 10 fixed-seed samples a corner) | at least 80 mV | 304 mV worst of 50 runs with mismatch | sf, sample 3 | met |
| wake_up (wake.wake_ns, 1.08 V, 0 and 85 C) | at most 30 ns | 12.69 ns worst of 10 runs, 11.24 to 12.63 ns in the other 9 | ss, 85 C | met |
| standby (standby.array_na, ff, 1.32 V, 85 C) | at most 1000 nA | 421 nA | ff | met; the whole macro draws 883 nA asleep (macro_na) |
| standby_stretch | at most 500 nA | 421 nA | ff | met (stretch) |
| read_energy (energy.read_pj, tt, 1.2 V) | at most 3 pJ | 2.914 pJ, the mean of four reads of changing data, each counted whole | tt | met |
| function_typical, function_corners (function.errors) | 0 | 0 in all 21 runs | every corner, 1.08 and 1.32 V, 0 and 85 C | met |
| loop_startup (osc.start_ns, 1.08 and 1.32 V, test mode entered at code 3) | at most 20 ns | 18.61 ns worst of 10 runs | ss, 1.08 V, 0 C | met |
| counter_clock (osc.counter_margin_pct, ff, 1.32 V, 0 and 85 C) | at least 0% | 101.7%: the counter is timed at 400 MHz against 1.2 times 165.3 MHz | ff, 0 C | met |
| model_agreement (model.access_error_pct, five corners) | at most 10% | 2.50% worst of 5 (model 3.452 ns, transistors 3.541 ns); 1.40 to 2.26% at ff, fs, sf and tt | ss | met |
| logic_bench (logic.failures) | 0 | 0 of 200 checks | Icarus, committed typical parameters | met |
| logic_reset (logic.reset_unknowns) | 0 | 0 | Icarus | met |
| flow_violations (flow.violations) | 0 | 0 | routed counter | met |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 0.966 ns, 1.873 ns | slow 1.08 V 125 C, fast 1.32 V -40 C Liberty, 5% derate | met |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.294 ns, 0.124 ns | as above | met |
| flow_derate (flow.derate_pct) | at least 5% | 5%, early and late | | met |
| modes (modes.errors, tt), the project's own | 0 | 0 | tt | met |
| pd_race (pd_race.errors, tt, PD -0.5 to +1.0 ns about a write edge), the project's own | 0 | 0 in 16 runs | tt | met |
| signature_fit | at most 15 mV | none | | pending: not built |

In every one of the 12 osc runs the count on Q equalled the divided edges in the window: 2 at ff, 1.32 V
and 1 in the other runs, since the bench's window is two 5 ns clocks. On transistors this moves Q0 and
Q1 alone; the higher bits, the carries and saturation are checked on the RTL by the logic bench. Both planted faults of the macro's
configuration were caught in the same run: `tests/faults/counter_carry_nibble.patch` by logic_bench
(5 failed checks) and `tests/faults/se_wire_estimate.patch` by model_agreement (16.0 to 19.5% at the five
corners).

The read energy is the mean of the energy bench's four reads of changing data (words 0x1234, 0xEDCB,
0x9A65 and 0x659A at addresses 1, 2, 13 and 14, read in turn on a 5 ns clock), each counted whole: the
supply energy from VDD and VDDA is integrated from half a cycle before the first read's edge to the end of
the run, 13.5 ns after the last edge, and the figure is void unless the supplies are quiet over 2 ns before
the first read and over the run's last 2 ns.

The model bench puts the largest part of its own shortfall on se to Q and BUSY to the wordline, because
its block decks take VDDP from the bench's source while the macro's droops through the header (1.080 to
1.066 V at se in a scratch read at ss, 1.08 V, 0 C, circuit of 5877c73, drawn core extracted).

The wake bench's CLK edges come 3, 6, 9 and 12 ns after the release, so wake figures of 11.24 to 12.69 ns
put every wake on the third edge (read from the figures; the Q waveforms of the eee9c68 run, under Pins,
show the same). In the run of d3cdc68, with the kit's flops as address and data registers, the wake at
ss, 85 C took the fourth and read 15.5 ns.

Other figures (drawn core unless marked):

| Figure | Value | Run |
|---|---|---|
| Peak VDD current at wake (wake.peak_ma) | 1.49 to 2.51 mA over 10 runs | wake, 1.08 V, every corner at 0 and 85 C, clean-clone run of 0416fb6 |
| Peak VDD current at sleep entry (wake.sleep_peak_ma) | 0.54 to 0.84 mA over the same runs | wake, 1.08 V, clean-clone run of 0416fb6 |
| Crowbar through the header at sleep entry | 0.27 mA at 0 C and 0.25 mA at 85 C (1.44 and 1.39 mA before the interlock) | wake, ff, 1.32 V, read from the saved VDD current, a919ba8 |
| Lowest data bitline of a read (split.bitline_low_v) | 0.37 to 0.56 V over 50 runs | split, every corner with mismatch, clean-clone run of 0416fb6 |
| Loop period at codes 3, 2, 1, 0 | 3.92, 3.80, 3.69, 3.60 ns | osc_codes, ss, 1.08 V, 0 C, circuit of 7401cde |
| Loop period at codes 3, 2, 1, 0 | 2.41, 2.34, 2.27, 2.22 ns | osc_codes, tt, 1.2 V, 25 C, circuit of 7401cde |
| Loop period at codes 3, 2, 1, 0; divided frequency at code 0 | 1.68, 1.64, 1.59, 1.55 ns; 160.9 MHz | osc_codes, ff, 1.32 V, 85 C, circuit of 7401cde |
| Divided frequency at code 0, fastest | 165.3 MHz | osc, ff, 1.32 V, 0 C, clean-clone run of 0416fb6 |
| Loop period at codes 3 and 0 | 4.01 and 3.70 ns at ss, 1.08 V; 1.63 and 1.51 ns at ff, 1.32 V, 0 C | osc, clean-clone run of 0416fb6 |
| Sense-amplifier decision, 50 mV split | 0.57 ns at ss | `signoff/core.toml` row on the extracted block, clean-clone run of c0570f2 (0.35 ns at tt in the run of 014b1ec) |
| Sense-amplifier offset, 3 sigma, 50 seeds | 39 mV at ss, 42 at sf, 44 at tt, 47 at fs, 52 at ff | `make crossings` and `benches/blocks/blocks.toml`, schematic of the sense amplifier as drawn (unchanged since 014b1ec) |
| CLK to DONE low, ss, 1.08 V, 0 C | write 4.86 ns, read 4.57 ns at code 2; write 4.95 ns, read 4.63 ns at code 3 | scratch run of the read deck with a write and a read in turn, drawn core extracted, c0570f2 (7401cde with the kit's flops: 4.89, 4.58, 4.98 and 4.64 ns) |
| Access at code 3, ss, 1.08 V, 0 C | 3.50 ns (3.44 ns at the default code 2 in the same probe) | same probes, 7401cde; the access_time row reads the default code alone |

The osc figures come at a 50 ps step limit (35 ps before db3135c). The divided frequency is a quarter of the loop frequency at
code 0, and the osc bench prints divide_errors, the gaps between divider edges that do not hold exactly
two replica wordline rises (0 in all 12 osc runs of the clean-clone run of 0416fb6, and 0 in the osc_codes
runs above). The loop period differs by about 8% between codes 3 and 0 at ss (osc, clean-clone run of
0416fb6), against 21% before the restore was made faster, because the restore no longer waits on the trim
units.

The shortest cycle is 5.5 ns. At ss, 1.08 V, 0 C a write ends (DONE low) 4.86 ns after its clock edge at
code 2 and 4.95 ns at code 3, and a read 4.57 and 4.63 ns, so the cycle is 11.1% over the slowest end
(scratch run of the read deck with a write and a read in turn, drawn core extracted, circuit of c0570f2).
An edge that comes
while an access is busy is ignored whole: BUSY disarms the edge detector while CLK is low, so neither the address
nor the write-enable register is clocked. The function bench runs at 5.5 ns and waits 10 ns after each
wake.

A write ends its wordlines at the row drivers two gates after DONE (WSTOP), and DONE follows the replica
trip through two slow stages, so a write's wordline was on for 1.58 ns at ss, 1.08 V, 0 C on the circuit
of c0570f2 while its cell flips in 0.14 ns. The data wordlines now rise one delay cell later (below), which
shortens that time by the cell's delay. It was not measured again.

A read's data wordlines are enabled through one kit delay cell (`sg13g2_dlygate4sd1_1`), so they rise
about 0.14 ns after the replica wordline at tt (scratch run of the energy deck, circuit of 0416fb6, drawn
core extracted), and every wordline ends two gates after RBL trips, with the STOP_N device next to the row
NAND's output. The data bitlines therefore stop near half supply. Over the 50 split runs of the
clean-clone run of 0416fb6 the lowest data bitline of a read was 0.37 to 0.56 V and the smallest split at
se 304 mV (sf, 1.08 V, 85 C). The trip and se are timed by the replica row alone, which keeps the
undelayed enable. Without mismatch the trim bench at sf, 1.08 V, 85 C gave 251, 312, 392 and 479 mV at
codes 0 to 3 (`signoff sim signoff/bagrbl.toml trim --corner sf`, circuit of 0416fb6, drawn core
extracted). The trim bench was not run at the other corners, and no code but the default was run with
mismatch.

The drawn core passes DRC, LVS and extraction in `signoff/core.toml`, with one row on each drawn block and a
planted layout fault (`tests/faults/sense_input_width.patch`, caught by LVS). The crossings of the block
benches (ss with bcs passives, ff at 1.08 V with wcs passives) in `doc/crossings.rst` were run on the cells
of 98f936f and have not been run on the SE generator, trim load, write-end delay, edge detector and header
of this tree.

TRIM may change while the macro is idle or in test mode. Each deselected trim unit is held at VDDP by its
own PMOS, so switching it in takes no charge from RBL (`doc/failures.rst`, trim units charged from RBL).

The read, split, trim, wake, energy and standby benches read words that the array holds from power-up
through initial conditions (`build/stim/NAME_init.sp`); the function, modes and pd_race benches write their
data through the pins. Only the bit cell and the drawn cells carry junction areas; the other leaf
schematics give their devices none.

What is not met or not built stands in `signoff/pending`, with its reason.

## Running it

On a fresh machine of this project's kind (ngspice, xschem, the IHP kit under `$PDK_ROOT` and `signoff` are
on it), from the repository's root:

```
make checkerboard   # netlists, stimulus and Python packages, then the typical-corner checkerboard on transistors
make layout         # the drawn core from layout/core.tcl into build/layout
make test           # the product's own tests
make crossings      # block benches at the crossings and the sense-amplifier offset, outside CI
make counter        # the counter mapped onto the kit's cells, and its idle view, into build/counter
make logic          # the Icarus logic bench and reset test around the model
make patterns       # the model's long patterns (walking one and zero, March C-, read after write)
make model-params   # regenerates model/bagrbl_params.svh at the typical corner from the model bench's block decks
```

`bash flow/run.sh` takes the counter through the stock OpenROAD flow into `build/flow`, and
`python3 flow/figures.py` runs it and prints the flow's figures, as the bench `flow` does.

`bash .ci/run` is what CI runs: it installs what is missing, builds everything including the layout, runs
`make test`, runs `signoff run` whole on `signoff/core.toml` and `signoff/bagrbl.toml`, and prints
`signoff/pending`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows or parts of the
specification remain on `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Simulation time

Each macro testbench run is single-threaded. Minutes of one run (wall time of its run folder, eight runs in
parallel on an eight-core machine, so each is slower than alone), from the clean-clone `.ci/run` of commit
0416fb6 on 2026-12-26, on an eight-core AMD EPYC (Zen 1, 2.0 GHz) virtual machine with nothing else running:

| Bench | Runs in sign-off | Minutes a run | Minutes in all | Note |
|---|---|---|---|---|
| read | 10 | 1.2 to 1.6 | 14 | two reads of preset words after a wake |
| split | 50 | 1.1 to 1.6 | 67 | two reads of preset complementary words; the run ends 4 ns after the second edge |
| wake | 10 | 1.8 to 2.1 | 20 | 10 ns asleep |
| standby | 1 | 3.0 | 3.0 | 20 us asleep from power-up, with the mapped counter |
| energy | 1 | 2.0 | 2.0 | four reads of preset words, the run ending 10 ns after the last read's cycle |
| function | 21 | 16.5 to 19.6 | 381 | 64 accesses at 5.5 ns, a power-down of 10 ns, 391 ns in all, trtol=20 |
| osc | 12 | 5.9 to 9.1 | 88 | test-mode entry at code 3, then code 0, 66 ns after TM rises, the mapped counter, 50 ps step limit |
| modes | 1 | 7.9 | 7.9 | six mode-change cases, with the mapped counter |
| pd_race | 16 | 1.3 to 1.6 | 23 | one PD offset a run |
| model | 5 | 2.0 to 2.2 CPU | 11 | command bench, one corner a run |
| logic | 1 | 0.04 | 0.04 | Icarus, both benches |
| flow | 1 | 1.1 wall on two cores | about 2 CPU | the counter through the stock OpenROAD flow and two timing sessions |
| faults | 2 | | 4.7 wall | the se wire fault reruns model at five corners, the counter fault reruns logic |
| signoff/core.toml | whole | 15 s wall | | DRC, LVS, extraction, four block rows, one fault |
| osc_codes | not in sign-off | 9 to 11 (ss, tt, ff, three at a time, circuit of 7401cde, before the counter) | | test-mode entry at code 3, then every code in turn |
| trim | not in sign-off | 3.0 (sf, 1.08 V, 85 C alone, circuit of 0416fb6) | | split at each code |

The minutes in all are the summed wall times of the single-threaded run folders, each with a core of its
own, so they stand close to CPU minutes; the model's come from the CPU time that its bench prints. In all,
CI needed about 617 such minutes, and the function bench, run at 21 corners, is 62% of it. The whole run
took 85 minutes wall (5112 s), of which `signoff run signoff/bagrbl.toml` took 5061 s (4776 s for the
rows, 284 s for the faults), and ended SIGNOFF OPEN. The osc runs start after the function runs: the first
started 51 minutes after the first run and the last 67 minutes after it, so they finish last. The run of
db3135c, on the same machine, had needed 745 minutes and 100 minutes wall, with every macro bench 10 to
20% slower a run. Whether the shorter bitline swing or the machine accounts for the difference was not
examined. The clean-clone run of eee9c68, whose circuits and benches are those of 0416fb6 (only documents
changed), took 95 minutes wall on the same machine (`signoff run signoff/bagrbl.toml` 5671 s: 5362 s for
the rows, 308 s for the faults), so two runs of the same circuits here differed by about 10%.

The 21 function runs of 64 accesses each are the locked rows' own, so a run's time is what is left to work
on. It was measured on the function deck of 12e48d1's circuit at ff, 1.32 V, 85 C, drawn core extracted
(scratch ngspice runs of the deck that `signoff sim` writes, 2026-12-25). Device
evaluation is 92% of the analysis (ngspice's matrix load time). One Newton iteration evaluated the 3802
PSP transistors in about 31 ms with the run alone (8 us a transistor) and in about 38 ms with eight runs at
once. Every 50 ps step takes about three iterations even while the macro is asleep, and an access takes
about 555. Tolerances hardly move this: the first 16 ns took 993 to 1165 iterations over reltol 1e-3 to
5e-3, vntol=1e-4, abstol=1e-9, trapezoidal integration and backward Euler. Larger step limits save about
12% of the iterations and stop on "timestep too small" (next section). Huge pages for ngspice's heap
(GLIBC_TUNABLES=glibc.malloc.hugetlb=1) gave no gain, and expanding and parsing the deck takes 17 to 21 s
of every run.

The address and data registers are therefore the project's own 22-device register (`cells/dff.sch`) in
place of the kit's 32-device reset flop, which takes 200 of the 3802 transistors out of every macro run.
Against the run of d3cdc68, read, split, wake, standby, function and osc took 16 to 26% less, energy 14%
less, and modes and pd_race about as long. That is far more than the 5% of transistors; the Newton
iterations of the CI runs were not counted, so how much of it the kit flops' internal nodes cost is not
known. signoff starts the runs in the order of the rows, so the function runs start about 20 minutes in,
after read, split, wake, standby and energy.

## Solver options

Every macro bench runs gear integration with reltol=2e-3 and KLU. The options that differ, and the check
made on this tree's circuit (7401cde) before they were taken, are:

| Bench | Options | Check | Result |
|---|---|---|---|
| function | trtol=20, 50 ps limit | function at tt, 1.2 V; ss, 1.08 V, 0 C; ff, 1.32 V, 85 C, against trtol at its default | 0 errors at each, every one of 504 Q edges within 18 ps, 3 to 20% less wall time |
| modes | trtol=20, 50 ps limit | modes at tt, ss and ff, as above | 0, 61 and 0 errors with both, Q edges at tt within 20 ps, 5% less wall time |
| pd_race | trtol=20, 50 ps limit | all 16 runs at tt, as above | 0 errors in every run with both, 5% less wall time in all |
| osc, osc_codes | 50 ps limit | osc with the counter at tt, 1.08 V, 25 C and ss, 1.08 V, 0 C, against 35 ps (circuit of 5877c73, `signoff sim` runs and the same decks with the limit changed) | start-up 14.22 to 14.30 ns at tt and 18.30 to 18.41 ns at ss (0.55% and 0.58% longer), loop periods 0.4 to 1.2% longer, divided frequency at code 0 88.42 to 87.38 MHz at tt and 68.92 to 68.65 MHz at ss, the same counts; 12% and 21% less wall time. The 35 ps limit had been taken against 20 ps on 7401cde (up to 0.96% longer, 42% fewer steps) |
| read, split, wake, energy, standby | as committed (50 ps; standby 1 ns) | split and read at tt and ss, 1.08 V, 0 C, with a 100 ps limit | split moved by less than 1% but the runs took as long; access at ss moved by 1.3% |

Larger step limits and looser vntol and abstol stop the function bench with "timestep too small" at
places that turn on small differences (`doc/failures.rst`, larger step limits stop the function bench
again). On 12e48d1's circuit a 75 ps limit stopped at 43.04 ns at tt, also with rshunt=1e12, rshunt=1e10
or itl4=100, and a 100 ps limit at 97.4 ns at ff, 1.32 V, 85 C and, with vntol=1e-4, at 242.5 ns at ss,
1.08 V, 0 C. The modes bench at ss gives 61 errors with either option set because its cases are timed for
tt.

## Repository

| Folder | Content |
|---|---|
| `cells/` | xschem leaf cells, the project's transistor symbols and xschemrc |
| `spice/` | SPICE levels: control, decoder, column, replica column, macro top |
| `benches/` | macro testbenches, the shared pin drivers and loads, block testbenches in `benches/blocks/` (with their configuration `blocks.toml`, run by `make crossings`), the drawn blocks' benches in `benches/core/`, and the model bench's block decks in `benches/model/` |
| `layout/` | the Magic Tcl script of the drawn core and the script that draws `doc/core_layout.png` |
| `py/` | pin stimulus, waveform reading and the measurements printed by the testbenches, the counter's mapping onto the kit's cells (`map_counter.py`), the model bench (`model_bench.py`) |
| `rtl/` | the test-mode counter in SystemVerilog |
| `model/` | the real-number model of the macro, its typical-corner parameters and its access bench |
| `flow/` | the counter through the kit's stock OpenROAD flow, its clock constants and the script that prints the flow's figures |
| `signoff/` | the sign-off configurations (`bagrbl.toml` for the macro, `core.toml` for the drawn core), the copy of the locked limits, and the pending list |
| `doc/` | design review findings, design failure notes, the crossings table and the drawn core |
| `tests/` | tests of the measurement code, with their input files in `tests/cases/`, the Icarus logic bench, reset test and patterns in `tests/logic/`, and the planted faults in `tests/faults/` |
