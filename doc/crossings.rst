Corner crossings
================

The signed-off corners pair slow devices with low supply and cold, and fast devices with high supply and
heat, with the kit's resistors and capacitors moving the same way. The specification's ranges also allow
the crossings: slow and cold devices with fast passives, and fast devices that are hot at the lowest supply
with slow passives. Each block's shortest bench was run once at both crossings, outside CI, beside the
ordinary ss and ff corners. The sense amplifier's offset was measured with fixed-seed mismatch at the same
time.

Corners
-------

The corners are defined in ``benches/blocks/blocks.toml``, a configuration of kind models that holds only these
block benches. Its tt, ss, ff, sf and fs corners equal those of ``signoff/bagrbl.toml``.

==========  =======  ========  ========  =====  =====
Corner      Process  VDD (V)   Temp (C)  res    cap
==========  =======  ========  ========  =====  =====
ss          ss       1.08      0         wcs    wcs
ss_cross    ss       1.08      0         bcs    bcs
ff          ff       1.32      85        bcs    bcs
ff_cross    ff       1.08      85        wcs    wcs
==========  =======  ========  ========  =====  =====

The leaf cells and the SPICE levels contain no kit resistor or capacitor. Wire loads are plain capacitors,
and the MOS gate and junction capacitances belong to the MOS model section, which follows the process
corner. The res and cap sections therefore change nothing in these benches, and every ss_cross figure equals
its ss figure to the last digit. The passives-against-transistors crossing has no content until a kit
passive enters the netlist. The crossing that does differ is ff_cross, the fast process at 85 C on 1.08 V.

Running
-------

``make crossings`` runs the five benches at ss, ff, ss_cross and ff_cross through
``signoff sim benches/blocks/blocks.toml BENCH --corner ss,ff,ss_cross,ff_cross -j 3``, with its output under
``build/crossings/BENCH``. The sense amplifier bench also runs at sf and fs. The benches in ``benches/blocks`` take their models, supply, temperature and seed
from signoff and still run alone with ``make block B=NAME`` (tt models, 1.2 V, ngspice's default 27 C).
The sense amplifier bench holds one amplifier, so one run is one mismatch draw, and signoff runs its 50 samples
at every corner of the row ``sense_offset``.

The results below come from one ``make crossings`` in the work tree on 2026-12-24, on the schematics of
the cells as now committed. It took 67 CPU minutes (24 minutes on three cores). The column and decoder benches were run again afterwards, because the precharge, the Q
output stage and the row driver's stop device were made smaller for read energy while the first run was
under way. Their rows below come from that repeat.

Results
-------

A block works when every figure of its bench was found and its function checks pass: both reads and writes
of the column, no unselected wordline above 10% of the supply in the decoder, every wake and sleep event of
the always-on block, a trip, a period and a start at all four trim codes of the replica loop, and a flip
within the ramp for every sense amplifier sample.

==============  ========  =====  ===================================================  ==========================  ===
Block           Corner    Works  Figures                                              Limit                      Run
==============  ========  =====  ===================================================  ==========================  ===
column          ss        yes    split 344 mV, se to Q 0.76 ns, BL write 0.14 ns                                 B
column          ss_cross  yes    as ss                                                                           B
column          ff        yes    split 864 mV, se to Q 0.31 ns, BL write 0.08 ns                                 B
column          ff_cross  yes    split 540 mV, se to Q 0.44 ns, BL write 0.11 ns                                 B
decoder         ss        yes    wlen to WL 378 ps rise, 354 ps fall, unselected      0 row errors               B
                                 WL 1.3 mV
decoder         ss_cross  yes    as ss                                                0 row errors               B
decoder         ff        yes    175 ps rise, 158 ps fall, unselected WL 0.9 mV       0 row errors               B
decoder         ff_cross  yes    246 ps rise, 221 ps fall, unselected WL 0.6 mV       0 row errors               B
always-on       ss        yes    wake 8.87 ns, VDDP to 95% 7.51 ns, droop 56 mV,                                 A
                                 VDD asleep 5 nA
always-on       ss_cross  yes    as ss                                                                           A
always-on       ff        yes    wake 5.70 ns, VDDP to 95% 5.14 ns, droop 81 mV,                                 A
                                 VDD asleep 315 nA
always-on       ff_cross  yes    wake 7.46 ns, VDDP to 95% 6.63 ns, droop 63 mV,                                 A
                                 VDD asleep 271 nA
replica loop    ss        yes    split at code 2 649 mV, trip 0.35 ns, start 14.2 ns  split at least 80 mV       A
replica loop    ss_cross  yes    as ss                                                split at least 80 mV       A
replica loop    ff        yes    split at code 2 703 mV, trip 0.14 ns, start 6.1 ns   split at least 80 mV       A
replica loop    ff_cross  yes    split at code 2 613 mV, trip 0.20 ns, start 8.6 ns   split at least 80 mV       A
sense amp       ss        yes    offset 39.0 mV at 3 sigma, 50 samples                30 mV at 3 sigma, missed   A
sense amp       ss_cross  yes    as ss                                                30 mV at 3 sigma, missed   A
sense amp       ff        yes    offset 52.1 mV at 3 sigma, 50 samples                30 mV at 3 sigma, missed   A
sense amp       ff_cross  yes    offset 46.3 mV at 3 sigma, 50 samples                30 mV at 3 sigma, missed   A
==============  ========  =====  ===================================================  ==========================  ===

=====  ==========================================================================================  ==========  =========
Run    Command                                                                                     Date        Netlists
=====  ==========================================================================================  ==========  =========
A      ``make crossings``                                                                          2026-12-24  schematic
B      ``signoff sim benches/blocks/blocks.toml BENCH --corner ss,ff,ss_cross,ff_cross -j 2``      2026-12-24  schematic
=====  ==========================================================================================  ==========  =========

Each run folder keeps the cells it simulated (``cells.spice``). The column split is taken at a fixed 0.2 ns
wordline pulse and is not the macro's split row. The always-on standby figure is the VDD current of the
whole bench asleep, including its input drivers, and is not the array standby row.

Every amplifier sample flipped within the ramp, so the sense amplifier works, but its offset misses its
budget at every corner (next section). No other block stops working or misses a figure at a crossing.

Sense amplifier offset
----------------------

The amplifier (input pair 1.5/0.2 um, latch 1/0.2 um, NAND output latch) sees BLB held 0.1 V under the
supply and BL ramped across it by 2 mV for each se edge. The offset is BL minus BLB at the edge that first
sets the bit, less half a step. Mismatch comes from the kit's mismatch sections with signoff's fixed seeds
1 to 50, one draw a run. The row ``sense_offset`` holds the mean plus and minus 3 sigma within 30 mV, the
offset budget of the design. The 3 sigma column below is the larger of the two.

=========  =======  ========  =======  =========  ==========  ============  ===
Corner     VDD (V)  Temp (C)  Samples  Mean (mV)  Sigma (mV)  3 sigma (mV)  Run
=========  =======  ========  =======  =========  ==========  ============  ===
ss         1.08     0         50       1.6        12.5        39.0          A
sf         1.08     85        50       -1.1       13.7        42.3          A
tt         1.2      25        50       -1.7        14.1        43.9          C
fs         1.32     0         50       -2.5       14.8        47.0          A
ff         1.32     85        50       -2.8       16.4        52.1          A
ff_cross   1.08     85        50       -1.4       15.0        46.3          A
=========  =======  ========  =======  =========  ==========  ============  ===

Run C is ``signoff sim benches/blocks/blocks.toml sense_offset --corner tt`` on the redrawn cell
(2026-12-23). All 300 samples of run A ran to the end with the bench's ``reltol=1e-4``. With 50 samples a
sigma is known to about 10%.

The offset is 1.3 to 1.7 times the 30 mV budget, down from 53 to 62 mV before the output latch became a
NAND latch. Against the smallest split of the macro at the default code (620 mV at sf, 1.08 V over 10
mismatch samples) it leaves more than 500 mV. The 30 mV budget is a design target rather than a locked row,
so only the row in ``benches/blocks/blocks.toml`` fails, and the figure stands in ``signoff/pending``.

Open items
----------

- Sense amplifier offset above its 30 mV budget at every corner (39 to 52 mV at 3 sigma).
- The res and cap crossings have no effect until a kit passive is used.
