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
| CLK | in | A rising edge starts an access. Ignored while asleep, in test mode, and until it has been low once after a wake. |
| A[3:0] | in | Word address, captured at CLK. |
| D[15:0] | in | Write data, captured at CLK. The data registers are clocked only on writes. |
| WE | in | 1 writes D, 0 reads. Captured at CLK. |
| PD | in | 1 powers the periphery down once no access is in flight. It must be 1 while VDD ramps up. |
| TRIM[1:0] | in | Replica load code, static. Code 0 is the lightest; the default is 2. |
| TM | in | 1 selects test mode once idle; the replica ring runs. |
| Q[15:0] | out | Data of the last read, held through writes; 0 while asleep and in test mode. |
| VDD | supply | Always-on control and the header's source. |
| VDDA | supply | The array cells alone; tied to VDD on the chip. |
| VSS | ground | Common ground. |

## Results

RESULTS_TABLE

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

CPU_TABLE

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
