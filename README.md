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
        |                   | bit                               divide by 4 --> counter (not built)
        v                   v
  always-on (VDD): header, sleep latch, wake reset, clamp drive, Q gate ---> Q[15:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | A rising edge starts an access. Ignored while asleep, in test mode, after test mode until RBL has recovered, while an access is busy, and until it has been low once after a wake. The shortest cycle is 5.0 ns. |
| A[3:0] | in | Word address, captured at CLK. |
| D[15:0] | in | Write data, captured at CLK. The data registers are clocked only on writes. |
| WE | in | 1 writes D, 0 reads. Captured at CLK. |
| PD | in | 1 powers the periphery down once no access is in flight. It must be 1 while VDD ramps up. |
| TRIM[1:0] | in | Replica load code, static. Code 0 is the lightest; the default is 2. |
| TM | in | 1 selects test mode once idle; the replica ring runs. |
| Q[15:0] | out | Data of the last read, held through writes; 0 while asleep, in test mode, and after test mode until the next read. |
| VDD | supply | Always-on control and the header's source. |
| VDDA | supply | The array cells alone; tied to VDD on the chip. |
| VSS | ground | Common ground. |

## Results

The macro's rows are simulated with the drawn core extracted: the precharge, sense amplifier, SE
generator and the whole replica column (its cells, trim load, RBL precharge and wire) come from
`signoff/core.toml`'s layouts through their `layout` keys in `signoff/bagrbl.toml`. Everything else is
schematic (leaf cells netlisted from xschem, SPICE levels above them, estimated wire loads). Rows marked
"drawn core, sim" come from `signoff sim signoff/bagrbl.toml BENCH --corner C` runs of this tree on
2026-12-23 and, after the read-energy changes (smaller precharge, Q output stage, SE driver and
row-driver stop device, PRE_N buffer sized to its load), on 2026-12-24, as the case column says. Rows marked
"schematic, sign-off" come from the whole `.ci/run` of commit 70789f6, before the core was placed in the
macro, and were not rerun since at those corners.

| Row | Limit | Figure | Case | Status |
|---|---|---|---|---|
| access_time (read.access_ns, 1.08 V, 0 and 85 C) | at most 4.5 ns | 3.29 ns | ss, 0 C | met (drawn core, sim, ss, 2026-12-24); 3.03 ns worst of 10 runs (schematic, sign-off) |
| access_time_stretch | at most 3.0 ns | 3.29 ns | ss, 0 C | missed (stretch, gates nothing) |
| split (split.split_mv, 10 fixed-seed samples a corner) | at least 80 mV | 620 mV worst of 10 samples | sf, 1.08 V | met (drawn core, sim, sf with mismatch, 2026-12-24); 429 mV worst of 50 runs with mismatch (schematic, sign-off) |
| wake_up (wake.wake_ns, 1.08 V, 0 and 85 C) | at most 30 ns | 15.3 ns | ss, 85 C | met (drawn core, sim, ss); the wake reset ends 8.7 ns after PD falls, and the bench clocks every 3 ns |
| standby (standby.array_na, ff, 1.32 V, 85 C) | at most 1000 nA | 425 nA | ff | met (drawn core, sim); the whole macro draws 907 nA asleep (macro_na) |
| standby_stretch | at most 500 nA | 425 nA | ff | met (stretch) |
| read_energy (energy.read_pj, tt, 1.2 V) | at most 3 pJ | 2.98 pJ | tt | met (drawn core, sim, 2026-12-24), 15 fJ inside the limit; 3.13 pJ before the read-energy changes |
| function_typical, function_corners (function.errors) | 0 | 0 | tt, five runs; ss, 1.08 V, 85 C | met (drawn core, sim: the tt runs at a 4.5 ns period and 10 ns wake wait before the SE generator was redrawn, the ss run at 85 C on 2026-12-23, and ss, 1.08 V, 0 C after the read-energy changes on 2026-12-24); 0 in all 21 runs (schematic, sign-off) |
| loop_startup (osc.start_ns, 1.08 and 1.32 V) | at most 20 ns | 19.33 ns | ss, 1.08 V, 0 C | met (drawn core, sim, ss at 1.08 V, 2026-12-24; 19.11 ns at 85 C); 12.99 ns at ss, 1.32 V and 14.6 ns at sf, 1.08 V before the SE driver was halved |
| modes (modes.errors, tt), the project's own | 0 | 0 | tt | met (drawn core, sim, 2026-12-24); 8 before the short-cycle case was retimed to the drawn core's BUSY |
| pd_race (pd_race.errors, tt, PD -0.5 to +1.0 ns about a write edge), the project's own | 0 | 0 in 16 runs | tt | met (drawn core, sim, 2026-12-24) |
| counter_clock, signature_fit, model_agreement, logic_*, flow_* | | none | | pending: not built |

Other figures (drawn core unless marked):

| Figure | Value | Run |
|---|---|---|
| Peak VDD current at wake (wake.peak_ma) | 1.9 and 1.7 mA at ss, 0 and 85 C; 1.5 to 2.6 mA over 10 schematic runs (was 5.7 mA) | wake, ss (sim); sign-off of 70789f6 |
| Lowest data bitline of a read (split.bitline_low_v) | 0.06 to 0.14 V | split, sf, 1.08 V, 10 samples with mismatch (sim, 2026-12-24) |
| Loop period at codes 0 to 3 | 4.17, 4.41, 4.69, 4.96 ns | osc, ss, 1.08 V, 85 C (sim, 2026-12-24) |
| Loop period at codes 0 to 3 | 3.18, 3.36, 3.57, 3.76 ns | osc, sf, 1.08 V, 85 C (sim) |
| Loop period at codes 0 to 3 | 3.62, 4.02, 4.46, 4.81 ns | osc, tt, 1.08 V, before the loop devices were resized (sim) |
| Sense-amplifier decision, 50 mV split | 0.35 ns at tt, 0.57 ns at ss | `signoff/core.toml`, drawn block |
| Sense-amplifier offset, 3 sigma, 50 seeds | 39 mV at ss, 42 at sf, 44 at tt, 47 at fs, 52 at ff | `make crossings` and `benches/blocks/blocks.toml` at tt, schematic of the redrawn cell |
| CLK to DONE low (end of a read) | 4.72 ns, of which 2.16 ns from RWL low while RBL recovers | read, ss, 1.08 V, 0 C, probed (2026-12-24) |
| Read energy by block | control 0.83 (PRE_N buffer 0.19, clock buffer 0.13, wordline enable 0.10), sense amplifiers 0.49, SE generator and SE 0.44, bitline restore 0.37, Q outputs 0.35, decoder 0.27, wordline stop 0.13, replica column 0.11 pJ | energy, tt, 1.2 V, ammeters in a scratch copy of the deck (2026-12-24) |

The shortest cycle is 5.0 ns: with the drawn core a read at ss, 1.08 V, 0 C ends (DONE low) 4.72 ns after
its clock edge. An edge that comes while an access is busy is ignored. The function bench runs at 5.0 ns
and waits 12 ns after each wake.

A read's wordlines end two gates after RBL trips, which at tt, 1.2 V is still about 0.25 ns after RBL
crosses half supply. The bitline falls at about 2.4 V/ns there and se fires about 0.34 ns after the
wordline, so the lowest bitline of a read stays far below the half supply aimed at (0.06 to 0.14 V at sf,
1.08 V).

The drawn core passes DRC, LVS and extraction in `signoff/core.toml`, with one row on each drawn block and a
planted layout fault (`tests/faults/sense_input_width.patch`, caught by LVS). The crossings of the block
benches (ss with bcs passives, ff at 1.08 V with wcs passives) in `doc/crossings.rst` were run on the
schematics of this tree on 2026-12-24.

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
```

`bash .ci/run` is what CI runs: it installs what is missing, builds everything including the layout, runs
`make test`, runs `signoff run` whole on `signoff/core.toml` and `signoff/bagrbl.toml`, and prints
`signoff/pending`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows or parts of the
specification remain on `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Simulation time

Each macro testbench run is single-threaded. Minutes of one run (wall time of its run folder, eight runs in
parallel on an eight-core machine, so each is slower than alone), from the clean-clone `.ci/run` of commit
014b1ec with the drawn core in the macro, except where the note says otherwise:

| Bench | Runs in sign-off | Minutes a run | Note |
|---|---|---|---|
| read | 10 | 1.2 to 1.4 | two reads of preset words after a wake |
| split | 50 | 1.2 to 1.5 | two reads of preset complementary words |
| wake | 10 | 1.7 to 2.0 | |
| standby | 1 | 1.9 | 20 us asleep from power-up |
| energy | 1 | 2.2 | four reads of preset words |
| function | 21 | 16.5 to 20.6 | 64 accesses and a power-down at a 5 ns period |
| osc | 12 | 7.3 to 8.9 | the ring runs through the whole run at a 20 ps step limit |
| modes | 1 | 3.7 | four mode-change cases |
| pd_race | 16 | 1.2 to 1.4 | one PD offset a run |
| signoff/core.toml | whole | 11 s wall | DRC, LVS, extraction, four block rows, one fault |
| trim | not in sign-off | about 2 (sim) | split at each code |

In all, CI needs about 650 CPU minutes, and the function bench, run at 21 corners, is about 60% of it. Its
50 ps step limit could not be raised (see `doc/failures.rst`), so one function run takes about 18 CPU
minutes rather than 10. With the drawn core the osc bench takes about 8.5 minutes a run, three times the
schematic's. The clean-clone run took 77 minutes wall and 607 CPU minutes, over the 75-minute aim; it ended
SIGNOFF OPEN.

## Repository

| Folder | Content |
|---|---|
| `cells/` | xschem leaf cells, the project's transistor symbols and xschemrc |
| `spice/` | SPICE levels: control, decoder, column, replica column, macro top |
| `benches/` | macro testbenches, the shared pin drivers and loads, block testbenches in `benches/blocks/` (with their configuration `blocks.toml`, run by `make crossings`), and the drawn blocks' benches in `benches/core/` |
| `layout/` | the Magic Tcl script of the drawn core and the script that draws `doc/core_layout.png` |
| `py/` | pin stimulus, waveform reading and the measurements printed by the testbenches |
| `signoff/` | the sign-off configurations (`bagrbl.toml` for the macro, `core.toml` for the drawn core), the copy of the locked limits, and the pending list |
| `doc/` | design review findings, design failure notes, the crossings table and the drawn core |
| `tests/` | tests of the measurement code, with their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
