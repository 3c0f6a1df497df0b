Design failures
===============

Each entry names the failure, its cause and the fix. Figures name the run that made them.

Array leakage checked before sizing the bitcell
-----------------------------------------------

Not a failure, but the decision the plan asked for before the cell was sized. The bench
``benches/cell_leakage.sp`` holds one cell with its wordline clamped and its bitlines held either high
(precharged) or low (the worst case for the access device on the 1 side). It was run with
``signoff sim signoff/bagrbl.toml cell_leakage --corner ff`` (ff, 1.32 V, 85 C, schematic) at the smallest
workable sizes: pass gate 0.15/0.13 um, pull-down 0.3/0.13 um, pull-up 0.15/0.13 um.

============================  ==============  ==================
Bitlines                      Cell (nA)       256 cells (nA)
============================  ==============  ==================
held high                     1.29            331
held low                      1.82            466
============================  ==============  ==================

Both stay below the 800 nA at which the array source bias would have come forward, so the sleep mode
keeps the array's source on VSS and the cell keeps its minimum sizes. The standby row itself is judged
by ``benches/standby.sp`` with the whole macro asleep.

Simulator stopped during power-up and wake
------------------------------------------

Macro testbenches stopped with "timestep too small" between 1.4 and 7.3 ns, always naming the CLK pin
driver's inner node. Two causes were found by saving every node up to the failure.

First, all 256 array cells sat at about half supply: identical cells without mismatch, powered up
together, stay at their metastable point and then resolve all at once. The testbenches now power VDDA from
the start and give every cell a fixed, irregular content through ``.ic`` (``build/stim/NAME_init.sp``,
written by ``py/make_stim.py``). A real array resolves by mismatch, so its power-up content is undefined and
the function bench writes every word before reading it.

Second, during a wake VDDP rises by about 4 V/ns, and the solver accepted a step of 110 ps across that ramp
and then could not converge from it, at any step size. With the largest step at 200 or 100 ps the runs still
stopped there; with 50 ps they completed. Every macro bench with a wake now runs with a 50 ps step limit.
The standby bench keeps the macro asleep from power-up, so it needs no wake and keeps large steps.

Read energy over the limit
--------------------------

The first energy run (``signoff sim signoff/bagrbl.toml energy --corner tt``, schematic) gave 3.83 pJ
against the 3 pJ limit. Separate supply probes per block showed 1.7 pJ in the 16 columns, 1.2 pJ in the
control, 0.4 pJ in the replica path and 0.2 to 0.6 pJ in the Q drivers. The cause was a sense amplifier
sized for a 30 mV offset (4/0.3 um input pair, 2/0.3 um latch), whose internal nodes and bitline load
dominated the column energy, and 16 data registers clocked on every read. The input pair is now 1.5/0.2 um
and the latch 1/0.2 um, since the mismatch-free split at sense-enable is several hundred millivolts; the data
registers are clocked through a latch-based clock gate on writes only; and the wordline enable now falls on
DONE directly instead of through the access latch, which shortens the bitline swing after the trip. The same
run then gave 2.96 pJ.

Trim code with little effect on the loop period
-----------------------------------------------

The first replica loop runs gave about 1.6% more period per trim code, and one mismatched analysis showed
code 3 below code 2. Each trim unit held about 2 fF against roughly 40 fF on RBL. The unit's gate capacitor
was enlarged to about 6 fF, and the osc bench at tt then gave 2.31, 2.39, 2.49 and 2.59 ns at 1.08 V.

Write wordline far longer than needed
-------------------------------------

At 1.08 V the write-end delay (four inverters of 0.6 um length) kept the wordline on for 1.2 ns after the
trip, 1.75 ns in all, which lengthened every write cycle. The stages now have 0.3 um channels.

Loop period void at ss
----------------------

In the sign-off run of commit 25abcb4 the osc figures at ss, 1.08 V were void: the 12 ns windows of codes 1
to 3, less 3 ns of settling, held fewer than three replica wordline edges at a loop period of about 3.1 ns.
The windows are now 16 ns; ``signoff sim signoff/bagrbl.toml osc --corner ss --at vdd=1.08 --at temp=0`` then gave a start-up of 13.5 ns and periods of 2.90, 3.02, 3.16 and 3.29 ns (schematic).
