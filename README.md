# bagrbl

bagrbl is a 16-word by 16-bit single-port SRAM hard macro for a wearable health-monitor chip, on IHP SG13G2
with sg13_lv devices, for 1.08 to 1.32 V and 0 to 85 C. A replica bitline times every read. The periphery
sits behind a PMOS header and is powered down between sensor samples while the array keeps its data. In test
mode the replica path closes into a self-oscillating ring whose divided frequency, with the standby current,
forms a signature of the die's read margin.

Every block is on transistors: leaf cells are xschem schematics in `cells/`, the levels above them are
hand-written SPICE in `spice/`, and the testbenches are plain ngspice decks in `benches/`.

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
| CLK | in | A rising edge starts an access. Ignored while asleep, in test mode, after test mode until RBL has recovered (about 1.5 ns at tt), and until it has been low once after a wake. |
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

Every figure below comes from the schematic (leaf cells netlisted from xschem, SPICE levels above them,
estimated wire loads), not from an extracted layout, and was made by one `signoff run signoff/bagrbl.toml`
of commit 25abcb4 on a clean clone, except where a row says otherwise. No layout has been drawn yet.

| Row | Limit | Figure | Worst case | Status |
|---|---|---|---|---|
| access_time (read.access_ns, 1.08 V, 0 and 85 C) | at most 4.5 ns | 3.03 ns | ss, 0 C | met on the schematic; the row asks for the extracted core, which is not drawn |
| access_time_stretch | at most 3.0 ns | 3.03 ns | ss, 0 C | missed (stretch, gates nothing) |
| split (split.split_mv, 10 fixed-seed samples a corner) | at least 80 mV | 322 mV | sf, sample 10 | met |
| wake_up (wake.wake_ns, 1.08 V, 0 and 85 C) | at most 30 ns | 9.06 ns | ss, 0 C | met |
| standby (standby.array_na, ff, 1.32 V, 85 C) | at most 1000 nA | 424 nA | ff | met; the whole macro draws 2.71 uA asleep, mostly header leakage |
| standby_stretch | at most 500 nA | 424 nA | ff | met (stretch) |
| read_energy (energy.read_pj, tt, 1.2 V) | at most 3 pJ | 2.69 pJ | tt | met |
| function_typical (function.errors, tt, 1.2 V, 25 C) | 0 | 0 | tt | met, with the walking one |
| function_corners (function.errors, 1.08 and 1.32 V, 0 and 85 C) | 0 | 0 in 15 of 20 runs | tt, ss and ff at all four, sf at three | the other 5 runs (fs at all four, sf at 1.32 V 85 C) had not finished when this table was written |
| loop_startup (osc.start_ns, 1.08 and 1.32 V) | at most 20 ns | 13.7 ns | ss, 1.08 V, 0 C | from `signoff sim ... osc --corner ss` of an earlier working state; in the sign-off run of 25abcb4 the ss osc figures were void (windows too short for the ss loop period, since lengthened and not yet run again) |
| counter_clock (osc.counter_margin_pct) | at least 0% | none | | pending: the counter is not built |
| signature_fit, model_agreement, logic_*, flow_* | | none | | pending: the fit, the model, the counter logic and its flow are not built |

Test-mode loop at tt and 1.08 V, from `signoff sim signoff/bagrbl.toml osc --corner tt` of an earlier working state
(schematic): the loop period is 2.31, 2.39, 2.49 and 2.59 ns at codes 0 to 3, start-up 10.7 ns, and the
divided frequency at code 0 108 MHz. At ss, 1.08 V, 0 C the same bench gave 2.95, 3.08, 3.22 and 3.35 ns and
a start-up of 13.7 ns.

The read, split, wake, energy and standby benches read words that the array holds from power-up through initial conditions (`build/stim/NAME_init.sp`); only the function bench writes its data through the pins.

What is not met or not built stands in `signoff/pending`, with its reason.

## Running it

On a fresh machine of this project's kind (ngspice, xschem, the IHP kit under `$PDK_ROOT` and `signoff` are
on it), from the repository's root:

```
make checkerboard   # netlists, stimulus and Python packages, then the typical-corner checkerboard on transistors
make test           # the product's own tests
```

`bash .ci/run` is what CI runs: it installs what is missing, builds everything, runs `make test`, runs
`signoff run signoff/bagrbl.toml` whole and prints `signoff/pending`.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While rows or parts of the
specification remain on `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Simulation time

Each macro testbench run is single-threaded. Minutes of one run, taken from the run folders of the same
sign-off run (eight runs in parallel on an eight-core machine, so each is somewhat slower than alone):

| Bench | Runs in sign-off | Minutes a run | Note |
|---|---|---|---|
| read | 10 | 1.3 to 1.8 | two reads of preset words after a wake |
| split | 50 | 1.2 to 1.6 | two reads of preset complementary words |
| wake | 10 | 2.0 to 2.2 | |
| standby | 1 | 1.7 | 20 us asleep from power-up |
| energy | 1 | 1.8 | four reads of preset words |
| function | 21 | 17.6 to 21.2 | 64 accesses and a power-down; 96 accesses at 1.2 V |
| osc | 12 | not yet recorded | the ring runs through the whole run |

In all, CI needs about 600 CPU minutes, about 85 minutes on eight cores (an estimate from the runs above; the one whole run on a clean clone had not finished when this was written). This is over the 30-minute aim: the function bench, run at 21 corners, dominates, because every
access of the whole macro is simulated with the kit's PSP models at steps of 20 to 50 ps.

## Repository

| Folder | Content |
|---|---|
| `cells/` | xschem leaf cells, the project's transistor symbols and xschemrc |
| `spice/` | SPICE levels: control, decoder, column, replica column, macro top |
| `benches/` | macro testbenches, the shared pin drivers and loads, and block testbenches in `benches/blocks/` |
| `py/` | pin stimulus, waveform reading and the measurements printed by the testbenches |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review findings and design failure notes |
| `tests/` | tests of the measurement code, with their input files in `tests/cases/` |
