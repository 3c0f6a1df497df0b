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

Mode changes
------------

A reading of the leaf netlists found four faults at mode changes, and ``benches/modes.sp`` was written to
show each of them before the mends. Its figure ``modes.errors`` counts wrong Q bits and wrong accesses.
The bench was run before the mends on the leaf netlists and SPICE levels as they stood (ngspice on the deck
that ``signoff sim signoff/bagrbl.toml modes --corner tt`` writes, schematic) and gave 17 errors: 8 Q bits
of sense-amplifier noise after test mode, 8 bits of a write lost to PD and one access run in test mode.
The same command after the mends gave 0.

Sense-amplifier noise on Q after test mode
    In test mode the data precharge stays on while se fires every loop period, so every sense amplifier
    decides on equal bitlines and leaves its own offset in its output latch. When TM fell, QEN rose at
    once and Q showed that noise (0xc3a5 in the run before the mends, 8 wrong bits). The latches are now
    cleared by CLEAR from the always-on block, which is set by TMODE or RST and held until the next
    access raises REQ, so Q reads 0 after test mode until the next read. The sense amplifiers keep
    their se load on the loop.

Held access not counted as busy
    An edge that arrives while TRIP is still high sets the dummy register (GO), but BUSY rises only
    when DONE falls, and REQ ends after about 0.7 ns. Idle, the NOR of BUSY and REQ, was high in
    between, so PD in that window put the macro to sleep and the write was lost. In the modes bench the
    write edge comes 1.8 ns after a read and PD 0.85 ns after the write edge, and the word read after the
    wake was still the old one. GO is now a third input of idle. At tt the window is only about 0.3 ns
    wide, because REQ lasts about 0.7 ns and DONE falls about 0.35 ns after TRIP.

Edge detector armed before RBL recovered
    Leaving test mode armed the detector at once. A hold latch in ``ctl_edge``, set by TMODE and
    cleared once RBLOK is high and RWL is low, now keeps it disarmed until RBL has recovered. In the
    run before the mend the edge 0.6 ns after TM fell did start a read, but the access latch held it until
    DONE fell, by which time RBL was back at about 1.12 V, and its split matched that of a plain read.
    The bench therefore shows no error for this fault at tt, and the mend was kept because the margin
    rests on the DONE delay alone.

Runt register clock when TM races an edge
    TM rising 0.1 ns ahead of a read edge disarmed the detector while CLK was high. The register clock
    was cut to a 0.3 ns pulse and BUSY rose 0.25 ns after test mode began, so the read ran inside
    test mode. TMODE now joins the dummy register's reset, so no access starts in test mode. The
    runt clock remains and can leave the address registers partly updated, which is harmless because the
    next access clocks them again.

Edge lost while BUSY is high (open)
    A first version of the modes bench put the write edge 1.6 ns after a read's edge. The dummy register
    is held in reset while BUSY is high, and BUSY of the read fell 0.1 ns after the write's register clock
    rose, so the write never reached the access latch and was lost without any sign. An edge less than
    about 1.7 ns after the previous one is therefore dropped at tt. The modes bench now uses a 1.8 ns cycle
    for that case. Either a minimum cycle must be stated, or the dummy register must be released before
    BUSY falls.

Read wordline on long after sense-enable
----------------------------------------

A read's wordline ended through the write-end delay, the access latch, the wordline enable and the
predecoder, about nine gates after the trip. In the read bench at tt, 1.08 V, 85 C (schematic) the
wordline fell 0.8 ns after SE, so every read pulled one bitline of each column and RBL to 0 V and
precharge started from the rail. A read's wordlines now end from RBL itself: ``wl_stop`` holds its own copy
of the trip stage and a NAND with the read enable (RD and not TMODE) that drives a third input, STOP_N, of
every row driver, the replica row included. Writes and test mode keep the old ending. The same run then
gave the wordline low 0.15 ns after SE and a lowest data bitline of 0.26 V instead of 0.02 V. The bitline
still falls at about 2 V/ns, so with se firing 0.24 ns after the wordline the half-supply aim is out of reach
without a smaller split.

Header switched on in one step
------------------------------

The 600 um header turned on in one step, VDDP rose at about 3 V/ns at wake and the macro drew 5.7 mA from
VDD, and off it leaked about 2 uA at ff, 1.32 V, 85 C. The header is now staged: an 8 um first stage with a
slow gate brings VDDP up to about 0.75 of VDD, then a detector on VDD turns on a 120 um main stage (0.15 um
channel) through a slow gate. About 5 pF of MOS decoupling on VDDP carries the read peaks and collapses
with VDDP asleep, and the VDDP pull-down was widened to 8 um so that VDDP falls under 0.1 V within about
4 ns. The wake bench at tt, 1.08 V (schematic) gave a peak VDD current of 1.85 mA and VDDP rising at
0.5 V/ns, with the wake time 11.4 ns (12.2 ns at ss). The standby bench at ff, 1.32 V, 85 C gave 908 nA for
the whole macro asleep (was 2.71 uA) and 425 nA for the array.

Larger step limit stops the function bench
------------------------------------------

With the header staged, the read bench at tt ran with a 200 ps step limit (access 2.47 ns against 2.43 ns
at 50 ps). The function bench did not: at tt, 1.2 V it stopped with "timestep too small" on the CLK pin
driver's inner node at 31.6 ns with a 200 ps limit and at 26.8 ns with 100 ps. Three more attempts with a
200 ps limit stopped the same way: trapezoidal integration (10.9 ns), reltol 1e-3 (45.3 ns), and abstol
1e-10 with vntol 1e-5 (45.3 ns). Every macro bench keeps its 50 ps limit, so the function bench's time per
run is not reduced by the step limit.

Twelve more attempts were run on frozen copies of the function deck at tt, 1.2 V. With a 200 ps limit
the run stopped at 31.65 ns, after the step had grown to the limit and landed across the fall of the gated
write clock, whose register clocks switch at about 10 V/ns. The named node (the CLK pin driver's inner
node) was at rest there, and no pin moved within 0.5 ns. A 100 ps limit stopped at 26.80 ns, where TRIP
fell as RBL recovered after a write. Raising itl4 to 40 changed nothing, newtrunc had no effect in this
build, and trtol=2 ran through 40 ns but with 30% more iterations than the 50 ps limit. KLU with 200 ps ran
the old schedule's first 40 ns through but stopped at 24.59 ns on the new schedule, and at 37.08 ns with
100 ps. At 50 ps KLU takes the same steps in about 7% less time, and the bench now uses it. The schedule
dropped the walking one and runs at 4.5 ns, and one run at tt, 1.2 V still took about 18 CPU minutes,
because the 50 ps limit sets about 20 points a simulated nanosecond at about 30 ms a Newton iteration.

On commit 98f936f the sign-off's function run at tt wrote 9083 points for its 369 ns, about 25 a
nanosecond, so most steps are shorter than the limit anyway. Copies of that run deck cut to 140 ns were
run eight at a time on 2026-12-24. After about ten minutes the 50 ps copy had reached 93.0 ns and the 100 ps
copy 96.8 ns, and 100 ps with cshunt (1e-17 or 1e-16 F) or rshunt (1e12 ohm) between 97.5 and 101.8 ns,
so a 100 ps limit saves about 4%. Two 200 ps copies, one with cshunt and one with cshunt and rshunt,
stopped at 78.9 and 62.7 ns, short of the schedule's end (their stop message was not kept). The osc bench
is held by its 20 ps limit (4954 points in 98 ns). Copies of its sign-off run decks at 50 ps took 9 to 12
minutes at tt, ss, sf and fs, while a 20 ps copy at ss had reached only 75 ns after 12 minutes. At 50 ps
the loop periods came out 0.8 to 1.3% longer and the start-up 1.1 to 1.4% later (ss, 1.08 V: 19.54 ns
against 19.33 ns), and 35 ps at tt still moved them by 0.7%. Both benches keep their limits, because the
larger steps either save little or move the figures they measure.

Trim codes one step apart in split
----------------------------------

Each trim unit held about 6 fF against some 25 fF on RBL, so at tt, 1.2 V the split rose only from 518 mV
at code 0 to 590 mV at code 3 (``signoff sim signoff/bagrbl.toml trim --corner tt``, schematic). The unit's
gate capacitor is now 2/1.5 um (about 25 fF) behind 0.6 um switches, and the same run gave 519, 576, 640
and 720 mV, with the test-mode loop period 2.46, 2.69, 2.98 and 3.27 ns at tt, 1.08 V.

Read energy of the drawn core
----------------------------

With the first cut of the drawn sense amplifier and SE generator in the macro (52 fF and 205 fF of their own
wiring), the energy bench at tt, 1.2 V gave 4.12 pJ against the 3 pJ limit, where the schematic gave
2.83 pJ. Four more attempts were run with ``signoff sim signoff/bagrbl.toml energy --corner tt`` and the
drawn core extracted:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Read energy (pJ)
   * - Second cut of the sense amplifier and SE generator (41.6 and 104.8 fF)
     - 3.84
   * - The same with twelve replica cells in place of eight, to fire se earlier
     - 3.87
   * - Sense amplifier redrawn with a NAND output latch (12.9 fF of wiring)
     - 3.19
   * - SE generator redrawn in three bands (84 fF) and the loop devices resized
     - 3.13

Supply ammeters on every block of the third run's deck (a scratch copy, tt, 1.2 V) gave 0.88 pJ for the
control block, of which 0.23 pJ is the PRE_N buffer and 0.13 pJ the register clock buffer, 0.53 pJ for the
SE generator with the SE net, 0.49 pJ for the 16 sense amplifiers (1.18 pJ with the second cut), 0.39 pJ
for the Q outputs, 0.37 pJ for bitline restore, 0.28 pJ for the decoder and 0.16 pJ for the wordline stop.
Twelve replica cells cut the split at sf, 1.08 V from 666 to 569 mV but added their own wordline and RBL
charge, so they were not kept.

The buffers were then sized to their loads, and the loads on the nets that switch in every read were cut,
with the same command:

.. list-table::
   :header-rows: 1

   * - Change
     - Read energy (pJ)
     - Access at ss, 1.08 V, 0 C (ns)
   * - PRE_N and register clock buffers buf_8 to buf_4
     - 3.04
     -
   * - Stop PMOS of each row driver 2 to 1 um (STOP_N runs to 17 row drivers)
     - 3.02
     -
   * - Data precharge 0.8 to 0.5 um and equaliser 0.4 to 0.3 um, register clock buffer buf_2
     - 2.96
     - 3.38
   * - Register clock buffer back to buf_4, Q output stage 1.5/2.4 to 1.0/1.6 um
     - 2.97
     - 3.31
   * - Register clock buffer back to buf_8, busy_n pull-down 0.3 to 0.6 um, SE driver PMOS 16 to 8 um
     - 2.98
     - 3.29

The last line is the committed circuit. The register clock buffer went back to a buf_8 because of the
function bench (next section), and the SE driver was halved to pay for it. With the smaller precharge the
drawn block's restore row (``signoff/core.toml``) is 0.42 ns at ss against 0.5 ns, and the SE delay row
is 0.29 ns at ss. The energy is lower mainly through PRE_N, whose load was the gates of 16 precharges,
through STOP_N and through SE_N. The margin is only 15 fJ. The bitline still falls to about 0.1 V at tt,
1.2 V, because the wordline ends some 0.25 ns after RBL crosses half supply.

Sleep entry at a write's strobe
-------------------------------

With the register clock buffer a buf_2 (fourth line above), the function bench at ss, 1.08 V, 0 C found 8
wrong bits (``signoff sim signoff/bagrbl.toml function --corner ss --at vdd=1.08 --at temp=0``). PD rises
0.3 ns after the last write's edge, so the macro finishes the write and then sleeps. The write now ended
about 0.1 ns later, and Q fell to 0 as the bench strobed it, 0.25 ns before the next edge, so the odd bits
sat between the logic levels. The clock buffer is a buf_8 again and the falling busy_n, which starts every
access, has a pull-down twice as wide. The same run then gave 0 errors, with Q below 20% of the supply
0.10 ns before the strobe.

Loop start-up margin
--------------------

The smaller SE driver slowed the test loop at ss, 1.08 V by about 2% a period, and its start-up went from
19.05 to 19.33 ns at 0 C (19.11 ns at 85 C) against 20 ns. An RBL precharge device of 5 um in place of
3 um made it worse, 19.44 ns, because its drain loads RBL in the discharge half of the period, and it
narrowed the trim range from 4.22 to 5.10 ns to 4.23 to 4.86 ns, so it was not kept
(``signoff sim signoff/bagrbl.toml osc --corner ss --at vdd=1.08 --at temp=0``).

Latch decided by wiring
-----------------------

In the first layouts of the NAND-latch sense amplifier, uneven coupling of 0.1 to 0.6 fF from se and the
drains onto one latch node decided the latch whatever the 50 mV input split of the block bench. Out_bl and
out_blb now exchange tracks over the cell's axis, so both couple alike. Any change to the channel needs the
same check.

Slow test loop with the drawn SE generator
------------------------------------------

With the drawn core in the macro, the loop period at ss, 1.08 V, code 0 was 5.6 ns (3.1 ns on the
schematic) and the osc figures were void there (``signoff sim signoff/bagrbl.toml osc --corner ss``). RBLOK
ran 40 um across the one-row SE generator with 21 fF of wire, and RBL took 1.36 ns to raise it. The
generator was redrawn in three bands (84 fF), which gave 4.73 ns and a start-up of 21.7 ns against 20 ns.
The RBL precharge device went from 1 to 3 um, the set stack of the ring latch from 0.45 to 0.9 um and its
reset stack from 1.2 to 2.4 um, and the same run gave a start-up of 19.1 ns at 0 C and 18.9 ns at 85 C
(period 4.12 ns at 85 C).
The largest stage left is RBL rising to the RBLOK threshold at about 0.8 VDDP.

CI over its time
----------------

CI's own run of 7f899e1 did not finish within its 7200 s; the clean-clone run of 98f936f on an eight-core
Zen 1 machine had taken 122 minutes (about 970 run-folder minutes). Cause: the benches' CPU, mostly the
21 function runs (577 minutes) and the osc bench, which stepped through all four trim codes at a 20 ps step
limit in every one of its 12 runs (182 minutes) though its rows read only code 0. Fix (6458af1): osc keeps
the code-0 window and the four-code run became the osc_codes bench outside CI; KLU on every macro bench;
the split run ends 4 ns after its second edge. The clean-clone run of 6458af1 took 108 minutes (852
run-folder minutes) with every figure unchanged. The function bench was left as it was then. The
clean-clone run of c0570f2, with the project's own 22-device register for the address and data registers
in place of the kit's reset flop, took 85 minutes (669 run-folder minutes, the function runs 463 of them).

Test loop start-up over its limit at the heavier codes
------------------------------------------------------

At ss, 1.08 V, 0 C the loop started within 20 ns only at code 0 (19.33 ns), and its period was 5.10 ns at
code 3. A probe of that run showed RBL back at 0.88 V (0.81 of VDDP) 0.3 ns after RPRE_N fell, then
creeping, and the RBLOK detector flipped only at 1.05 V, 1.6 ns after RPRE_N fell, though its DC
threshold is 0.76 V. Its 1.5 um feedback device held the node between the 0.45 um input devices near
0.4 V while RBL coupled the output above VDDP, so the input stack gained too slowly on the slow end of
the restore. The trip stage's 0.3 um pull-down likewise released TRIP and se only as RBL neared the rail.

The detector's input stack is now 0.9 um (rising threshold about 0.65 of VDDP at every corner, still
above the trip stage's 0.54 to 0.61), the trip stage's pull-down 0.6 um, and the RPRE_N driver, the PRE
inverter, the PRE_RING pull-down on RBLOK, the ring's set stack (1.2 um, RPRE_N next to the output), its
reset device (1.2 um), the RING buffers and the TMODE_N inverter were widened. The osc bench at ss, 1.08 V,
0 C (``signoff sim signoff/bagrbl.toml osc --corner ss --at vdd=1.08 --at temp=0``, drawn core) gave a
period of 4.21 ns at code 3 and a start-up of 19.38 ns after the detector and trip changes, 3.92 ns and
18.18 ns after the path widening, and 3.90 ns and 17.98 ns with the final circuit, with 3.58 ns at code 0.
The restore no longer waits on the trim units' switches, so the period now differs by only 0.32 ns
between codes 3 and 0 (0.88 ns before).

Write ending at the cycle
-------------------------

Probes of the read bench at ss, 1.08 V, 0 C, with a write and a read in turn at 5 ns, gave CLK to DONE low
of 5.61 ns for a write and 4.71 ns for a read at code 2 (5.70 ns for a write at code 3) on the committed
circuit. A write kept its wordlines, the replica's included, until BUSY fell and the wordline enable had
run through the predecoder, so RBL fell to 0 V and precharge started 0.86 ns later than in a read. A write
now ends its wordlines at the row drivers on WSTOP, a NOR of done_n, the write enable and TMODE inside the
write-end delay, which is two stages instead of four, and the TRIP pull-up of done_n is 0.9 um. The same
probes then gave 4.85 ns for a write and 4.48 ns for a read at code 2, 4.90 and 4.56 ns at code 3, with the
wordline of a write on for 1.59 ns against the 0.14 ns its cell takes to flip. With the final edge detector
and access latch (7401cde) they gave 4.89 and 4.58 ns at code 2 and 4.98 and 4.64 ns at code 3. The
shortest cycle is now 5.5 ns, 10.4% over the slowest end.

Read energy of the loop repairs
-------------------------------

The loop and restore changes first raised the read energy at tt, 1.2 V (``signoff sim signoff/bagrbl.toml
energy --corner tt``) from 2.985 to 3.055 pJ, and 3.033 pJ with the PRE_N and DONE paths also widened.
Copies of that circuit with one group undone gave 3.012 pJ without the wider DONE gate (21 fJ), 3.020 pJ
without the widened SE generator paths (13 fJ) and 3.029 pJ without WSTOP (4 fJ). The DONE gate went back
to its sizes but for its TRIP pull-up, the register clock buffer became a buf_4, and PRE_RING is held low
outside test mode, because it followed RWL and RBLOK on every read: 2.952 pJ, against 2.973 pJ without the
hold, which cost 0.5 ns of start-up at code 3. The final circuit gave 2.945 pJ.

Edge during a write
-------------------

The edge detector disarmed only on RST, TMODE and the recovery hold, so every CLK edge while armed clocked
the address and write-enable registers. The new modes case puts a write edge 1.2 ns into a write to word 5.
On the circuit before the fix (``signoff sim signoff/bagrbl.toml modes --corner tt``) word 10 read back as
the dropped edge's data, 0xc3c3 instead of 0x3c5a (12 wrong bits), and word 5 as written. BUSY now
disarms the detector (see the last note below), and the same case gave 0.

Short-cycle modes case after the BUSY disarm
--------------------------------------------

With the BUSY disarm the modes bench gave 8 errors: the short-cycle case's write edge came 30 ps after the
read's BUSY fell, before the detector had re-armed, so the write was ignored and word 12 read 0x0000. The
edge now comes 2.3 ns after the read's edge, and the bench gave 0.

Trim units charged from RBL
---------------------------

A deselected trim unit floated, so switching it in shared its charge with RBL. In the modes bench the
deselected nodes were still at 0.22 to 0.76 V when TRIM stepped, and an idle step from code 0 to 3 gave no
error on the old trim load. Scratch runs of the extracted replica column and SE generator alone, idle with
precharge on and the units started at 0 V, took RBL down to 1.02 V at tt and 0.94 V at sf, 85 C, above
the trip. A step that met a read's start (0 ns before precharge turned off) shortened RWL to se from
0.284 to 0.151 ns at tt and from 0.49 to 0.293 ns at ss. A 0.3 um PMOS now holds each deselected unit at
VDDP (0 V to 99% in 2.1 ns at ss), and the same runs gave 0.284 to 0.286 ns at tt and 0.487 to 0.491 ns at
ss.

Header crowbar at sleep entry
-----------------------------

The header's VDDP pull-down was gated by the first stage alone, so at sleep entry it turned on while the
120 um main stage was still turning off through its 2 um pull-up. The wake bench at ff, 1.32 V showed a
crowbar hump of 1.44 mA at 0 C and 1.39 mA at 85 C. A detector on the main stage's gate (0.5/0.15 um
PMOS, 0.15/0.5 um NMOS) is now a third input of the pull-down's NOR, so the pull-down waits until the
gate is within 0.1 to 0.27 V of VDD. The hump is 0.27 and 0.25 mA, and VDDP is below 0.1 V 2.55 ns after
PD rises at ff, 0 C (2.21 ns before) and 4.60 ns at ss, 0 C. ``sleep_peak_ma`` moves little (1.52 to
1.50 mA at ff, 0 C), because the largest current after PD is an earlier bump from the always-on block's
outputs and the header's gates. A wider main-stage pull-up raised that bump and was not kept. Wake time is
unchanged and the whole macro asleep at ff, 1.32 V, 85 C draws 859 nA (857 nA before).

Test mode racing an edge after the BUSY disarm
----------------------------------------------

The first BUSY disarm was a fourth input of the detector's disarm NOR, so it cut the register clock as
soon as BUSY rose. With the merged header and trim load the modes bench at tt then gave 1 error: in the
case of TM 0.1 ns ahead of a read edge, TMODE rose 0.08 ns after CLKI, cut it to 0.48 ns, and the dummy
register had already taken the edge, so BUSY rose inside test mode. The same circuit gave 0 with trtol=20,
so the case rested on a few tens of picoseconds. BUSY now disarms the detector's latch only while CLK is low
(the register clock is never cut by it), and TMODE also holds the access latch reset, so an edge taken just
before test mode is entered starts no access. The modes bench then gave 0, with the racing edge's clock cut
to 0.48 ns and no BUSY pulse.

Larger step limits stop the function bench again
------------------------------------------------

The options that ran through on the committed circuit of d9f891b (trtol=20, vntol=1e-4, abstol=1e-10 and
a 100 ps limit) stopped with "timestep too small" on the circuit with the faster restore: at 108.4 ns at
tt, 173.1 ns at ff, 1.32 V, 85 C and 113.9 ns at tt, 1.32 V, 0 C. trtol=20 with a 100 ps limit stopped at
217.6 ns at tt, and the first set with cshunt=1e-17 at 339.0 ns. With a 75 ps limit the first set ran
through at tt (0 errors, every Q edge within 44 ps of the committed options) but stopped at 30.3 ns at ff,
and at 58.1 ns with the final edge detector. The same ff deck cut at 31 ns ran through, so where a run
stops turns on small differences. The last step accepted before the 58.1 ns stop took a whole wordline
rise (predecoder lines, row NANDs, sixteen bitlines being written, RPRE_N and the divider's clock) in
75 ps. The function, modes and pd_race benches keep the 50 ps limit and take trtol=20, which gave the same
counts and every Q edge within 18 ps (function) and 20 ps (modes) at tt, ss and ff. The split and read
benches at 100 ps took about the same time as at 50 ps and moved the access at ss by 1.3%, so they keep
their options. The osc benches went from 20 to 35 ps, which moved start-up and periods by at most 0.96%
at tt and ss, 1.08 V.

On 12e48d1's circuit (scratch runs of the function deck, 2026-12-25) the stops came again and at fixed
places: a 75 ps limit stopped at 43.04 ns at tt in five runs, with the committed options and with
rshunt=1e12, rshunt=1e10 or itl4=100 added, and a 100 ps limit at 97.4 ns at ff, 1.32 V, 85 C.
vntol=1e-4 carried the tt run past 43 ns, but a 100 ps limit with it stopped at 242.5 ns at ss, 1.08 V,
0 C. In the accepted step before the 43.04 ns stop BUSY, the wordline and the write-enable path swung by
0.6 to 0.9 V within 75 ps, so with trtol=20 a large limit lets whole gate transitions into one step, and
the run stops where such a step fails. Over the first 62 ns at ff the 100 ps limit saved only 12% of the
Newton iterations (5030 against 5701), because every step needs about three iterations even while the
macro is asleep and the steps through an access need more.

Modes check of Q ahead of test mode at the settling edge
--------------------------------------------------------

With the access about 0.06 ns later on the final circuit (the access latch's TMODE device and the buf_4
register clock), the modes case that reads Q before test mode clears it checked Q 2.25 ns after the read's
edge, when its slowest bits were still crossing. The bench at tt gave 8 errors with trtol=20 and 0 without
(Q0 crossed half supply at 25.70 ns for a check at 25.75 ns, and Q fell to 0 at 26.58 ns). The check is now
2.6 ns after the edge, and the post-processing of the same two runs gave 0 errors for both; the pin
schedule is unchanged.

Register input through a transmission gate fed VDDP while asleep
-----------------------------------------------------------------

The first version of the project's own register (``cells/dff.sch``, 20 devices, which took the place of
the kit's 32-device reset flop for the address and data registers to shorten every macro run) took D
straight into the master's transmission gate. While asleep its PMOS, with its gate and n-well on the
collapsed VDDP, connected a data pin held high to the well, and the forward-biased junctions held VDDP at
0.257 V through the 10 ns power-down of the function bench at ff, 1.32 V, 85 C, so that run was void
(the post-processing requires VDDP collapsed when PD falls). D now enters through an inverter, on gates
alone, as in the kit's cells, and the output stage is driven from the slave's second node to keep the
polarity (22 devices).

Counter window one clock too long
---------------------------------

The first counter RTL opened its window with the timer at 0 and closed it one clock after the timer reached
2**A, so a window lasted 2**A + 1 tester clocks and a count divided by 2**A clocks read high by one part in
2**A. The Icarus logic bench (``tests/logic/tb_logic.sv``) showed it at A = 12: 9423 counts where 4096
clocks held 9421 divided edges. The timer now starts at 1 as the window opens, and the bench holds the
window to exactly 2**A clocks.

Counter cleared from a synchroniser's first stage
-------------------------------------------------

A later version cleared the count on ``open_meta && !counting``, so the first register of the window's
synchroniser fed the clear of about twenty registers, where a metastable value could spread. Logic
simulation cannot show this; it was found by reading the RTL. The clear now comes from the second stage
and the register after it (``counting && !counting_last``), and that edge loads 1 so the count is unchanged.

Counter window held for the synchroniser's acknowledge
------------------------------------------------------

Not a failure but a choice undone. The window was first held open until the divided domain's start had come
back through the second synchroniser, so a window shorter than the synchroniser's delay could not be lost.
At ss, 1.08 V the divided clock has a period of about 15 ns. Worked through the edge times of the ss,
1.08 V osc run of c0570f2, the hold let the count end up to 77 ns after test-mode entry, against about
62 ns without it, and every osc run would have had to last that long. The synchroniser back
into the clock domain now carries the divided clock's first edge instead, so the window opens only once the
loop runs, and the datasheet asks for a window of at least two divided periods.

Long patterns read every word one access late
---------------------------------------------

With the parameters from the block decks, the model's patterns gave 1291 errors: each read's word was
checked just before the next edge, which the bench put at READ_DONE, but a read's word reaches Q after
BUSY has fallen (access 2.12 ns, READ_DONE 2.00 ns at tt). The hand-set parameters had hidden it. A first
mend moved each read's next edge out to its access plus 0.4 ns, which gave 0 errors but no longer ran the
patterns at the shortest cycle. The bench now keeps every edge at the previous access's DONE and checks
each read's word 0.1 ns after its own access time, from a queue of pending checks, and all six patterns
give 0 errors. The model was right; the bench sampled at the wrong time.

Read energy cut off at the last read
------------------------------------

The energy bench integrated the supply current from half a cycle before the first read's edge to half a
cycle after the last, which closed before the last read's restore and Q edges had ended. About 40% of one
read was missing from the four-read mean, and read_energy passed at 2.818 pJ. The bench now runs 10 ns past
the last read's cycle and integrates to the end of the run, and the figure is void unless the supplies are
quiet over 2 ns before the first read and over the run's last 2 ns (under 1% of the mean power). On the
circuit of a568eed it gave 3.098 pJ against the 3 pJ limit (``signoff sim signoff/bagrbl.toml energy
--corner tt``, drawn core extracted, commit b75ddd2).

Supply ammeters on each block of a scratch copy of that deck gave, per read: 0.95 pJ in the 16 columns
(column 0's bitline restore 22 fJ and sense amplifier 35 fJ, so about 0.35 and 0.56 pJ for 16), 0.71 pJ in
control (PRE_N 0.19 pJ, the dummy register and access latch 0.14 pJ, the register clock 0.10 pJ, the
wordline enable 0.10 pJ), 0.46 pJ in the SE generator, 0.41 pJ drawn from VDD outside VDDP (Q drivers,
always-on block, header), 0.26 pJ in the decoder (0.12 pJ of it the replica row), 0.17 pJ in the wordline
stop and 0.14 pJ in the replica column. Each read took one bitline of every column from 1.30 V to 0.08 V.
The data wordlines rose with the replica wordline, the stop's detector switched about 0.23 ns later, and
the wordline reached half supply 0.23 ns after that (0.08 ns to STOP_N on its line to 17 row drivers,
0.10 ns through the row NAND, whose STOP_N device sat at the foot of the stack, and 0.05 ns to the
wordline). At 3.1 V/ns the bitline reached the rail before the wordline fell.

Scratch copies of the same deck (tt, 1.2 V, drawn core extracted) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Read energy (pJ)
     - Lowest data bitline (V)
   * - None
     - 3.099
     - 0.08
   * - Stop detector with a higher threshold (0.3/4 um to 1.2/2 um); its pull-up is weaker, so the stop comes later
     - 3.127
     - 0.03
   * - Stop detector 2/1 um
     - 3.166
     - -0.02
   * - Stop detector 1.2/8 um
     - 3.110
     - 0.08
   * - Row driver's STOP_N pull-up 1 to 2 um
     - 3.115
     - 0.12
   * - Stop NAND's pull-down 6 to 12 um
     - 3.102
     - 0.10
   * - STOP_N device at the top of the row NAND's stack
     - 3.043
     - 0.15
   * - The same, and the data rows' predecode enable behind two kit inverters
     - 2.974
     - 0.35
   * - The same with four inverters
     - 2.938
     - 0.47
   * - The same with one ``sg13g2_dlygate4sd1_1``
     - 2.915
     - 0.51
   * - The same with one ``sg13g2_dlygate4sd2_1``
     - 2.857
     - 0.67
   * - The same with one ``sg13g2_dlygate4sd3_1``
     - 2.465
     - 1.07, split 6 mV: the data wordline rose after the stop

No change to the stop's detector or line shortened the stop by more than 30 ps. The committed circuit has
the STOP_N device at the top of the row NAND's stack and the data rows' low predecoders enabled through one
``sg13g2_dlygate4sd1_1``, so a read's data wordlines rise about 0.14 ns after the replica wordline and end
on the same stop. The replica row keeps the undelayed enable, so the trip and se keep their timing. The
replica row's RPL input now sits at the foot of its stack, which lengthened the test loop's period by about
1.7% at ss, 1.08 V.

Runs of the committed circuit with ``signoff sim`` (drawn core extracted) gave 2.914 pJ on the energy
bench. The split with mismatch was 304 to 365 mV at sf (599 mV before), and at least 355 mV at ss, 377 mV
at tt, 407 mV at ff and 452 mV at fs, with the lowest data bitline between 0.37 and 0.56 V. The access at
ss, 1.08 V, 0 C was 3.541 ns (3.53 ns before), the loop's start-up there 18.61 ns (18.41 ns) and the
model's error at ss 2.50% (2.35%). The modes bench, the function bench at ss, 1.08 V, 0 C and all 16
pd_race runs gave 0 errors.
