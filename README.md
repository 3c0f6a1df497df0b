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
| CLK | in | A rising edge starts an access. Ignored while asleep, in test mode, after test mode until RBL has recovered, while an access is busy, and until it has been low once after a wake. The shortest cycle is 4.5 ns. |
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

The figures below come from the schematic (leaf cells netlisted from xschem, SPICE levels above them,
estimated wire loads), not from the extracted core, which is drawn and checked in `signoff/core.toml` but
not yet simulated inside the macro (see below). Rows marked "sign-off" come from the one whole `.ci/run` of
commit 70789f6 on a clean clone (`signoff run signoff/bagrbl.toml`); rows marked "sim" come from
`signoff sim signoff/bagrbl.toml BENCH --corner C` runs of the same circuits while designing.

| Row | Limit | Figure | Case | Status |
|---|---|---|---|---|
| access_time (read.access_ns, 1.08 V, 0 and 85 C) | at most 4.5 ns | 3.03 ns | ss, 0 C | met on the schematic at all 10 runs (sign-off); the row asks for the extracted core |
| access_time_stretch | at most 3.0 ns | 3.03 ns | ss, 0 C | missed by 0.03 ns (stretch, gates nothing); 2.98 ns in a sim run before the last mode-change repairs |
| split (split.split_mv, 10 fixed-seed samples a corner) | at least 80 mV | 429 mV | sf, sample 1 | met in all 50 runs (sign-off) |
| wake_up (wake.wake_ns, 1.08 V, 0 and 85 C) | at most 30 ns | 12.1 ns | ss, 85 C | met in all 10 runs (sign-off) |
| standby (standby.array_na, ff, 1.32 V, 85 C) | at most 1000 nA | 425 nA | ff | met (sign-off); the whole macro draws 908 nA asleep (macro_na) |
| standby_stretch | at most 500 nA | 425 nA | ff | met (stretch) |
| read_energy (energy.read_pj, tt, 1.2 V) | at most 3 pJ | 2.94 pJ | tt | met (sign-off), with 2% margin |
| function_typical, function_corners (function.errors) | 0 | 0 | all 21 runs | met (sign-off), with the walking one at tt, 1.2 V |
| loop_startup (osc.start_ns, 1.08 and 1.32 V) | at most 20 ns | 14.4 ns | ss, 1.08 V | met in the 6 of 12 sign-off runs finished when this was written, and at tt and ss (sim) |
| modes (modes.errors, tt), the project's own | 0 | 0 | tt | met (sim); 17 before the mode repairs |
| pd_race (pd_race.errors, tt, PD -0.5 to +1.0 ns about a write edge), the project's own | 0 | 0 in 16 runs | tt | met (sim) |
| counter_clock, signature_fit, model_agreement, logic_*, flow_* | | none | | pending: not built |

Other figures of the same runs (schematic):

| Figure | Value | Run |
|---|---|---|
| Peak VDD current at wake (wake.peak_ma) | 1.5 to 2.6 mA over the 10 runs, highest at fs, 0 C (was 5.7 mA) | wake, sign-off |
| VDDP slope at wake | 0.5 V/ns (was about 3 V/ns) | wake, tt, 1.08 V, 85 C |
| Lowest data bitline of a read (split.bitline_low_v) | 0.12 V | split, sf, 10 samples (sim) |
| Lowest data bitline of a read | 0.26 V (was 0.02 V) | read, tt, 1.08 V, 85 C, probed |
| Split at codes 0 to 3 (trim.split_mv_codeN) | 519, 576, 640, 720 mV | trim, tt, 1.2 V |
| Loop period at codes 0 to 3 | 2.46, 2.69, 2.98, 3.27 ns | osc, tt, 1.08 V |
| Loop period at codes 0 to 3 | 3.12, 3.47, 3.89, 4.27 ns | osc, ss, 1.08 V, 0 C |
| Divided loop frequency at code 0 | 157 MHz | osc, tt, 1.32 V, 0 C |
| Sense-amplifier offset, 3 sigma, 50 seeds | 58.4, 52.7, 56.9, 61.7 mV at tt, ss, sf, fs | `make crossings` (benches/blocks/blocks.toml), commit 128df62 cells |
| CLK to DONE low (end of a read) | 4.25 ns | read, ss, 1.08 V, 0 C, probed |

The shortest cycle is 4.5 ns: a read at ss, 1.08 V, 0 C ends (DONE low) 4.25 ns after its clock edge, and an
edge that comes while an access is busy is ignored. The function bench runs at 5 ns.

A read's wordlines now end two gates after RBL trips, so the bitlines no longer fall to 0 V, but the
bitline still falls at about 2 V/ns and se fires about 0.24 ns after the wordline, so the lowest bitline
stays below half supply. The staged header and its 5 pF of decoupling cut the wake current and the
standby current; the wake time rose from 9 to 12 ns.

The drawn core passes DRC, LVS and extraction in `signoff/core.toml`, with one row on each drawn block and a
planted layout fault (`tests/faults/sense_input_width.patch`, caught by LVS). Its extracted netlists are not
yet in the macro's rows: with the first cut of the sense amplifier and SE generator (52 and 205 fF of their
own wiring) the energy bench at tt, 1.2 V gave 4.12 pJ against 3 pJ. The second cut (41.6 and 104.8 fF) was
not simulated in the macro.

The crossings of the block benches (ss with bcs passives, ff at 1.08 V with wcs passives) are in
`doc/crossings.rst`; every block works there.

The read, split, trim, wake, energy and standby benches read words that the array holds from power-up
through initial conditions (`build/stim/NAME_init.sp`); the function, modes and pd_race benches write their
data through the pins.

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

Each macro testbench run is single-threaded. Minutes of one run, from the run folders of the whole `.ci/run`
of commit 70789f6 (eight runs in parallel on an eight-core machine, so each is somewhat slower than alone),
except where the note says otherwise:

| Bench | Runs in sign-off | Minutes a run | Note |
|---|---|---|---|
| read | 10 | 1.3 to 1.4 | two reads of preset words after a wake |
| split | 50 | 1.3 to 1.8 | two reads of preset complementary words |
| wake | 10 | 2.0 to 2.3 | |
| standby | 1 | 2.0 | 20 us asleep from power-up |
| energy | 1 | 2.1 | four reads of preset words |
| function | 21 | 19.5 to 21.4 in the first 4 runs; all 21 took about 65 minutes wall | 64 accesses and a power-down; 96 accesses at 1.2 V |
| osc | 12 | about 2.5 (sim) | the ring runs through the whole run |
| modes | 1 | about 4.5 (sim) | four mode-change cases |
| pd_race | 16 | about 1.5 (sim) | one PD offset a run |
| signoff/core.toml | whole | 12 s wall | DRC, LVS, extraction, four block rows, one fault |
| trim | not in sign-off | about 2 (sim) | split at each code |

In all, CI needs about 600 CPU minutes; the function bench, run at 21 corners, is two thirds of it. Its
50 ps step limit could not be raised (see `doc/failures.rst`), so one function run still takes about 20 CPU
minutes rather than 10, and the whole run on eight cores takes over an hour, over the 30-minute aim.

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
