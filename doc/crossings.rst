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
``signoff sim benches/blocks/blocks.toml BENCH --corner ss,ff,ss_cross,ff_cross -j 2``, with its output under
``build/crossings/BENCH``. The benches in ``benches/blocks`` take their models, supply, temperature and seed
from signoff and still run alone with ``make block B=NAME`` (tt models, 1.2 V, ngspice's default 27 C).
The sense amplifier bench holds one amplifier, so one run is one mismatch draw, and signoff runs its 50 samples
at every corner of the row ``sense_offset``.

The results below come from one ``make crossings`` at commit 128df62, run in an export of that commit with
its own schematics netlisted (``git archive`` into ``build/crossings/head``, then ``make netlists``) with the work tree's Makefile, block benches and ``benches/blocks/blocks.toml``
copied in, because
the work tree held unfinished interface changes to ``aon_ctl``, ``rowdrv``, the decoder and the control.
The column, replica loop and sense amplifier cells of that export equal the work tree's netlists at the time;
``aon_ctl``, ``aon_header``, ``access_latch``, ``ctl_edge`` and ``rowdrv`` did not. It took 41 CPU minutes
(21 minutes on two cores), about two thirds of it in the 200 sense amplifier runs and most of the rest in
the replica loop.

Results
-------

A block works when every figure of its bench was found and its function checks pass: both reads and writes
of the column, no unselected wordline above 10% of the supply in the decoder, every wake and sleep event of
the always-on block, a trip, a period and a start at all four trim codes of the replica loop, and a flip
within the ramp for every sense amplifier sample.

==============  ========  =====  ===================================================  ==========================  ===
Block           Corner    Works  Figures                                              Limit                      Run
==============  ========  =====  ===================================================  ==========================  ===
column          ss        yes    split 340 mV, se to Q 0.77 ns, BL write 0.15 ns                                 A
column          ss_cross  yes    as ss                                                                           A
column          ff        yes    split 855 mV, se to Q 0.34 ns, BL write 0.09 ns                                 A
column          ff_cross  yes    split 532 mV, se to Q 0.48 ns, BL write 0.11 ns                                 A
decoder         ss        yes    wlen to WL 352 ps rise, 348 ps fall, unselected      0 row errors               A
                                 WL 12.9 mV
decoder         ss_cross  yes    as ss                                                0 row errors               A
decoder         ff        yes    162 ps rise, 158 ps fall, unselected WL 0.9 mV       0 row errors               A
decoder         ff_cross  yes    227 ps rise, 219 ps fall, unselected WL 0.7 mV       0 row errors               A
always-on       ss        yes    wake 3.00 ns, VDDP to 95% 1.34 ns, droop 15 mV,                                 A
                                 VDD asleep 8 nA
always-on       ss_cross  yes    as ss                                                                           A
always-on       ff        yes    wake 1.58 ns, VDDP to 95% 0.63 ns, droop 23 mV,                                 A
                                 VDD asleep 2120 nA
always-on       ff_cross  yes    wake 2.15 ns, VDDP to 95% 0.89 ns, droop 17 mV,                                 A
                                 VDD asleep 1751 nA
replica loop    ss        yes    split at code 2 516 mV, trip 0.26 ns, start 14.4 ns  split at least 80 mV       A
replica loop    ss_cross  yes    as ss                                                split at least 80 mV       A
replica loop    ff        yes    split at code 2 575 mV, trip 0.11 ns, start 6.3 ns   split at least 80 mV       A
replica loop    ff_cross  yes    split at code 2 500 mV, trip 0.15 ns, start 8.8 ns   split at least 80 mV       A
sense amp       ss        yes    offset 52.7 mV at 3 sigma, 50 samples                30 mV at 3 sigma, missed   C
sense amp       ss_cross  yes    as ss                                                30 mV at 3 sigma, missed   C
sense amp       ff        yes    offset 69.0 mV at 3 sigma, 49 samples                30 mV at 3 sigma, missed   C
sense amp       ff_cross  yes    offset 62.5 mV at 3 sigma, 50 samples                30 mV at 3 sigma, missed   C
==============  ========  =====  ===================================================  ==========================  ===

=====  ==========================================================================================  ========  ===========
Run    Command                                                                                     Commit    Netlists
=====  ==========================================================================================  ========  ===========
A      ``signoff sim benches/blocks/blocks.toml BENCH --corner ss,ff,ss_cross,ff_cross -j 2``             128df62   schematic
B      ``signoff sim benches/blocks/blocks.toml sense_offset --corner CORNER -j 2``                       128df62   schematic
C      ``signoff sim benches/blocks/blocks.toml sense_offset --corner ss,ff,ss_cross,ff_cross -j 2``      128df62   schematic
=====  ==========================================================================================  ========  ===========

Run A is ``make crossings`` in the export of commit 128df62 described above. Run B is in the work tree
on that commit, whose ``sense_amp`` netlist was built from the committed schematic. Each run folder keeps the
cells it simulated (``cells.spice``). The column split is taken at a fixed 0.2 ns wordline pulse and is not
the macro's split row. The always-on standby figure is the VDD current of the whole bench asleep, including its
input drivers, and is not the array standby row.

Every amplifier sample flipped within the ramp, so the sense amplifier works, but its offset misses its
budget at every corner (next section). No other block stops working or misses a figure at a crossing.

Sense amplifier offset
----------------------

The amplifier (input pair 1.5/0.2 um, latch 1/0.2 um) sees BLB held 0.1 V under the supply and BL ramped
across it by 2 mV for each se edge. The offset is BL minus BLB at the edge that first sets the bit, less half
a step. Mismatch comes from the kit's mismatch sections with signoff's fixed seeds 1 to 50, one draw a run.
The row ``sense_offset`` holds the mean plus and minus 3 sigma within 30 mV, the offset budget of the design.
The 3 sigma column below is the larger of the two.

=========  =======  ========  =======  =========  ==========  ============
Corner     VDD (V)  Temp (C)  Samples  Mean (mV)  Sigma (mV)  3 sigma (mV)
=========  =======  ========  =======  =========  ==========  ============
tt         1.2      25        50       -0.7       19.3        58.4
ss         1.08     0         50       1.1        17.2        52.7
sf         1.08     85        50       -0.8       18.7        56.9
fs         1.32     0         50       -0.7       20.3        61.7
=========  =======  ========  =======  =========  ==========  ============

These runs (B) used the bench as it stands, with ``reltol=1e-4``. Without it, sample 32 at fs stopped with
"timestep too small" on the se driver's inner node (``se_b``), which voids the row. The tolerance also moves
about half of the samples by one 2 mV step. The same 50 seeds at the default tolerance gave 60.7, 58.8 and
61.2 mV at tt, ss and sf, and 65.2 mV at fs over 49 samples. With 50 samples a sigma is known to about 10%,
which covers the difference. The sense amplifier rows of the results table come from run C, a repeat of run A's
sense amplifier part with ``reltol=1e-4`` in the work tree. Run A itself, at the default tolerance, gave
58.8, 71.9 and 65.3 mV at ss, ff and ff_cross. In the repeat, sample 18 at ff stopped on "timestep too
small", so signoff voids the row there and the ff figure is over the other 49 samples, from the run logs.

The offset is about twice the 30 mV budget at every corner, and about 1.7 times the 35 mV measured before the
amplifier was downsized. Against the smallest split at the default code, 322 mV at sf before the changes now
under way, a 3 sigma offset of 57 mV at sf still leaves 265 mV, well above the 80 mV row. The 30 mV budget is
a design target rather than a locked row, so only the row in ``benches/blocks/blocks.toml`` fails, until the
amplifier is resized or the budget is revised.

Open items
----------

- Sense amplifier offset above its 30 mV budget at every corner (53 to 62 mV at 3 sigma).
- One ff sample of the sense amplifier bench still stops on "timestep too small" with ``reltol=1e-4``.
- ``benches/blocks/aon.sp`` and ``benches/blocks/decoder.sp`` still instantiate ``aon_ctl`` and ``decoder``
  with the committed port lists. The work tree's ``aon_ctl`` adds GO and CLEAR, and its decoder adds STOP_N,
  so both benches must follow those changes before they run on the new cells.
- The res and cap crossings have no effect until a kit passive is used.
