Design review findings
======================

The plan was reviewed before design work by reading and arithmetic, and a second reading of the plan
added five cases. Each finding is listed with its failing case, its severity, the fix adopted and the
run or test that covers it. A finding whose part is not built yet names the pending entry that holds it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In test mode RBL stopped just above the trip point, so the discharge time cancelled the trim load
       and the four codes gave nearly the same frequency; the se buffer was outside the ring.
     - serious
     - The ring is closed from se at the far sense amplifier. The replica wordline rises again only when
       a high-threshold detector reports RBL restored and the replica precharge is off, so RBL swings
       between two fixed thresholds.
     - ``benches/osc.sp``: loop period at each code and ``code_order_errors``
   * - 2
     - A read right after a write latched the old write data, because wen followed the access latch
       before the data and write-enable registers had switched.
     - serious
     - A dummy register clocked with the input registers sets the access latch, which starts wen and
       the wlen chain.
     - ``benches/function.sp``: the first checkerboard read follows the last write to another word
   * - 3
     - At wake the reset ended before RBL was restored, so TRIP and se were high at release, and a clock
       held high across sleep made an edge.
     - serious
     - Precharge stays on through the wake reset, which ends only when VDDP is good and TRIP is low.
       The clock edge detector is armed only after the reset and while CLK is low. The sense-amplifier
       latches are in the reset.
     - ``benches/wake.sp`` with CLK held high across PD; the reads after wake in ``benches/function.sp``
   * - 4
     - PD or TM rising just after a write's wordline cut the write.
     - serious
     - PD and TM take effect only while the access latch is idle and no clock edge is pending.
     - ``benches/function.sp``: PD rises 0.3 ns after the last write's clock edge
   * - 5
     - The array's standby leakage had no source and could exceed 1 uA.
     - serious
     - The cell's leakage was measured on the ff models before sizing (doc/failures.rst). At 331 to
       466 nA for 256 cells the array source bias was not needed.
     - ``benches/cell_leakage.sp``; ``benches/standby.sp``
   * - 6
     - CI time: the fit's grid alone needed about 400 CPU minutes.
     - serious
     - The fit runs a cut-down netlist with its codes stepped in one transient, four workers. The CPU
       time of every bench is recorded in README.
     - README, CPU table; the fit is pending (``fit``)
   * - 7
     - A flat 16-bit counter missed timing at 1.2 times 500 MHz.
     - serious
     - Registered carry every 4 bits; counter_margin_pct taken at code 0.
     - pending (``counter``); ``benches/osc.sp`` prints the divided frequency at code 0
   * - 8
     - The access budget left out the register's clock to output and undercounted the output path.
     - moderate
     - Rebudgeted at 2.6 ns with the output latch, select and isolation merged into one gate.
     - ``benches/read.sp`` at every corner
   * - 9
     - The split and energy budgets could not both hold.
     - moderate
     - The trip ends the wordline and se follows. Split budget 0.3 V and up, energy 1.9 pJ.
     - ``benches/split.sp``, ``benches/energy.sp``
   * - 10
     - The trim procedure chose among four codes, but the fit predicted only the default code.
     - moderate
     - The fit predicts every code, each with its own leave-one-out error.
     - pending (``fit``, ``trim``)
   * - 11
     - The tester reads the whole macro's standby current, not the array's.
     - moderate
     - The signature uses the whole macro's current; the standby row holds VDDA alone.
     - ``benches/standby.sp`` prints both; the fit is pending (``fit``)
   * - 12
     - The counter wrapped silently for long windows and had no reset at first power-up.
     - moderate
     - PD is held high while VDD ramps, so the first wake reset initialises every latch; the counter
       saturates with an overflow flag.
     - every macro bench ramps VDD with PD high; the counter is pending (``counter``)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - PD rising 0.3 ns after a write's clock edge, before the access latch is set, puts the macro to
       sleep and loses the write.
     - serious
     - The clock edge detector raises REQ within a gate delay of the CLK pin and holds it until the
       access latch is set, and the sleep and test-mode latches set only while both are low.
     - ``benches/function.sp``: PD at 0.3 ns after the last write; ``benches/pd_race.sp`` sweeps PD
       across the edge (case 22)
   * - 14
     - The fit would take its training standby current from the cut-down netlist and meet a whole
       macro's current on a real die.
     - serious
     - Rule for the fit: the standby current at each grid point comes from the whole macro, settled
       with PD high; the cut-down netlist serves only the loop frequency and the split.
     - pending (``fit``)
   * - 15
     - A wake or function run could release PD with VDDP still near VDD, so a real wake was never
       exercised.
     - serious
     - An NMOS in the always-on block pulls VDDP to VSS while asleep. The function and wake figures
       are void when VDDP is above 0.1 V as PD falls.
     - ``py/bagrbl/measures.py`` (``VDDP_COLLAPSED_V``), tests in ``tests/test_measures.py``
   * - 16
     - A checkerboard cannot see aliased addresses or swapped data bits.
     - serious
     - The typical function run also writes word n as 1 << n to all 16 words and reads them back.
     - ``benches/function.sp`` at 1.2 V
   * - 17
     - The trim code was chosen for the split at the tester's supply and temperature only.
     - moderate
     - Rule for the trim procedure: predict each code's smallest split over 1.08 to 1.32 V and 0 to
       85 C from the signature and choose on that.
     - pending (``trim``)

Mode changes found by reading the netlists
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - In test mode the data precharge stays on while se fires every loop period, so each sense
       amplifier decides on equal inputs and leaves its offset in its output latch. Q showed that noise
       as soon as TM fell.
     - serious
     - The always-on block makes a separate clear for the sense-amplifier latches (CLEAR), set by
       TMODE or RST and held until the next access raises REQ. Q reads 0 after test mode until the
       next read.
     - ``benches/modes.sp``: Q strobed 1.5 ns after TM falls and again after an edge the macro ignores
   * - 19
     - A clock edge while TRIP is still high sets the dummy register, but BUSY waits for DONE to fall and
       REQ ends after about 0.4 ns, so idle went high in between. PD in that window slept and dropped the
       access, and TM ran it in test mode.
     - serious
     - The dummy register's output (GO) is a third input of idle, so a held access counts as busy.
     - ``benches/modes.sp``: a write edge 1.8 ns after a read, PD 0.85 ns after it, the word read after
       the wake
   * - 20
     - Leaving test mode armed the clock edge detector at once. An edge within about 1 ns could start a
       read on a part-discharged RBL, so the replica trips early and the split shrinks.
     - moderate
     - A hold latch in the edge detector, set by TMODE and cleared once RBLOK is high and RWL is low,
       keeps the detector disarmed until RBL has recovered.
     - ``benches/modes.sp``: an edge 0.6 ns after TM falls, either ignored with Q at 0 or read whole with
       the split of a plain read, and the next read's split. The run before the mend showed no error,
       because the held access waited for DONE.
   * - 21
     - TM rising a few gate delays ahead of a clock edge disarmed the detector while CLK was high, cut
       the register clock into a runt pulse and let the access start in test mode with a partly updated
       address.
     - serious
     - TMODE is a third input of the dummy register's reset (GORST_N), so no access starts in test
       mode. The runt clock can still leave the address registers partly updated, which is harmless
       because the next access clocks them again.
     - ``benches/modes.sp``: TM 0.1 ns ahead of a read edge; every BUSY pulse must follow a whole clock
       and lie outside test mode
   * - 22
     - PD rising anywhere from just before to just after a write's clock edge must leave the old word or
       the new one, never a mix.
     - serious
     - Covered by the fixes of cases 13 and 19.
     - ``benches/pd_race.sp``: PD from 0.5 ns before to 1 ns after the edge in 0.1 ns steps, one run a
       step, each woken and read

Repairs from the first waveforms
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A read's wordline stayed on about 0.8 ns after SE, so every read discharged one bitline of each
       column and RBL to 0 V.
     - moderate
     - ``wl_stop`` ends a read's wordlines two gates after RBL trips, through a third input of every row
       driver. The wordline enable no longer waits for a copy of the row NAND, which both paths share.
     - ``benches/split.sp`` and ``benches/trim.sp`` print ``bitline_low_v``; ``benches/energy.sp``
   * - 24
     - The header switched on in one step, so VDDP rose at about 3 V/ns and VDD drew 5.7 mA at wake.
     - moderate
     - A small first stage, then the main stage once VDDP is at about 0.75 of VDD, each with a slow gate.
     - ``benches/wake.sp`` prints ``peak_ma`` beside ``wake_ns``
   * - 25
     - The header leaked about 2 uA at ff, 1.32 V, 85 C, most of the macro's standby current.
     - moderate
     - A 120 um main stage with a 0.15 um channel and about 5 pF of MOS decoupling on VDDP, which
       collapses asleep.
     - ``benches/standby.sp`` prints ``macro_na`` beside ``array_na``
   * - 26
     - Each trim code moved the split by only about 4%, too little for the trim procedure.
     - moderate
     - Trim units of about 25 fF each, behind 0.6 um switches.
     - ``benches/trim.sp`` (split at each code and ``code_order_errors``); ``benches/osc.sp``
   * - 27
     - The sense amplifier's offset was last measured before it was downsized.
     - moderate
     - Measured again with 50 fixed seeds at tt, ss, sf and fs: 52.7 to 61.7 mV 3-sigma. With the NAND
       latch of row 29, 39 mV at ss, 42 mV at sf, 44 mV at tt, 47 mV at fs and 52 mV at ff, over the 30 mV
       budget but far inside the split. Listed as ``sense_offset``.
     - ``make crossings`` (``benches/blocks/blocks.toml``)
   * - 28
     - Access at ss, 0 C was 3.03 ns against the 3.0 ns stretch row.
     - minor
     - The register clock buffer is a buf_8, the wordline enable chain lost the row NAND copy, and its
       output stage was doubled. A buf_4 clock buffer, tried for read energy (row 29), ended a write at ss
       so late that the function bench strobed Q during sleep entry.
     - ``benches/read.sp`` at every corner
   * - 29
     - The drawn core in the macro's rows raised the read energy at tt, 1.2 V from 2.94 to 3.84 pJ, most of
       it in the sense amplifiers' latch nodes (1.18 pJ for the 16).
     - major
     - The sense amplifier's SR latch became a NAND latch driven by the latch nodes, and the cell was
       redrawn device by device (12.9 fF of wiring), which gave 3.13 pJ. The PRE_N buffer was then sized
       to its load, and the precharge, the row drivers' stop device, the SE driver and the Q output stage
       made smaller: 2.98 pJ.
     - ``benches/energy.sp`` with the drawn core
   * - 30
     - With the drawn SE generator the test loop at ss, 1.08 V ran at 5.6 ns a period and its start-up
       figure was void, because RBLOK crossed the whole one-row cell.
     - major
     - The generator was redrawn in three bands, the RBL precharge widened to 3 um and the ring latch's
       stacks widened; start-up 19.1 ns at ss, 0 C.
     - ``benches/osc.sp`` at ss and sf, 1.08 V
   * - 31
     - With the drawn core a read at ss, 0 C ends 4.69 ns after its edge, so the 4.5 ns shortest cycle no
       longer held.
     - moderate
     - The shortest cycle is now stated as 5.0 ns and the function bench runs at 5.0 ns.
     - ``benches/read.sp`` at ss, probed
   * - 32
     - The short-cycle case of the modes bench put its write edge 60 ps before BUSY fell once the core was
       drawn, so the edge was ignored and the word never written.
     - minor
     - The case's second edge moved from 1.8 to 2.0 ns after the first, and PD from 0.85 to 0.9 ns after it, so that PD still rises between the end of REQ and BUSY.
     - ``benches/modes.sp``

Review of the drawn macro
-------------------------

A reading of the leaf netlists and SPICE levels of the drawn macro, with runs of the osc, read, split, wake
and function benches, gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Test-mode start-up at ss, 1.08 V, 0 C: 19.33 ns at code 0, 21.72 ns at code 2 and over 22 ns at
       code 3, against 20 ns, while the osc bench read code 0 alone.
     - serious
     - The RBLOK detector's input stack is 0.9 um, so it flips at about 0.65 of VDDP instead of waiting
       for RBL to creep to 0.97 of VDDP; the trip stage's pull-down is 0.6 um; the RPRE_N, PRE_RING, ring
       latch and RING buffer paths were widened, and PRE_RING is held low outside test mode to keep the
       read energy. Start-up at code 3 is 18.14 ns at ss, 1.08 V, 0 C (clean-clone run of d3cdc68,
       extracted core, 35 ps steps).
     - ``benches/osc.sp``: test mode entered at code 3 (``start_ns``), then code 0; periods at both
       codes and ``code_order_errors`` at every corner
   * - 34
     - A write ended (DONE low) 5.61 ns after its clock edge at ss, 1.08 V, 0 C and code 2, 5.70 ns at
       code 3, past the 5.0 ns cycle, so a read after a write waited in the access latch and the
       function bench's result turned on a 2% timing shift.
     - serious
     - A write's wordlines end on WSTOP, two gates after the write-end delay, instead of through BUSY and
       the wordline enable; the write-end delay is two stages; the trip and DONE release faster. A write
       now ends at 4.98 ns and a read at 4.64 ns (code 3), and the shortest cycle is 5.5 ns, 10.4% over
       the slower.
     - CLK to DONE low probed at ss, 1.08 V, 0 C at codes 2 and 3; ``benches/function.sp`` at 5.5 ns
   * - 35
     - A clock edge while an access was busy still clocked the address and write-enable registers, so an
       edge during a write moved the wordline while WEN was high.
     - moderate
     - BUSY disarms the edge detector's latch while CLK is low, so an edge during an access is ignored
       and the register clock of the access itself runs to CLK's fall.
     - ``benches/modes.sp``: a write edge 1.2 ns into a write must start nothing; before the fix the
       run wrote the edge's data into its word (12 wrong bits)
   * - 36
     - The header's VDDP pull-down turned on while the 120 um main stage was still turning off, so VDD
       crowbarred into it at every sleep entry (1.44 mA above the rest at ff, 1.32 V, 0 C).
     - moderate
     - A detector on the main stage's gate, with a weak pull-down, is a third input of the pull-down's
       NOR, so the pull-down waits until the main stage is off. The crowbar is 0.27 mA.
     - ``benches/wake.sp`` prints ``sleep_peak_ma`` beside ``peak_ma``
   * - 37
     - A deselected trim unit's node floats down, so switching it in while awake takes charge from RBL.
     - moderate
     - A 0.3 um PMOS holds each deselected unit at VDDP. A scratch run of the extracted replica column and
       SE generator with the units started at 0 V gave RWL to se of 0.151 ns against 0.284 ns at tt when
       the step met a read's start, and 0.284 to 0.286 ns with the held units.
     - ``benches/modes.sp``: TRIM from code 0 to 3 while idle, Q held and the next read's split; this
       case gave no error on the old trim load either, because the bench's units have not leaked
   * - 38
     - With the detector disarmed while BUSY is high, the modes bench's short-cycle write edge, 30 ps after
       the read's BUSY fell, was ignored and the word never written.
     - minor
     - The case's second edge moved from 2.0 to 2.3 ns after the first.
     - ``benches/modes.sp``
   * - 39
     - TM rising 0.1 ns ahead of a read edge set TMODE 0.08 ns after the edge was taken, and the dummy
       register's output started an access inside test mode; the modes result flipped with the solver
       options.
     - moderate
     - BUSY disarms the edge detector only while CLK is low, and TMODE holds the access latch reset.
     - ``benches/modes.sp``: TM 0.1 ns ahead of a read edge
   * - 40
     - The modes case that reads Q ahead of test mode checked it 2.25 ns after the read's edge. With the
       access about 0.06 ns later, Q crossed its level at that moment, and the case gave 8 errors with
       trtol=20 and none without.
     - minor
     - The check is 2.6 ns after the edge, between Q settling (about 2.2 ns at tt) and its clearing by
       test mode (about 3.1 ns).
     - ``benches/modes.sp``
   * - 41
     - The energy window closed half a cycle after the last read, before its restore, so 3.10 pJ a read
       counted as 2.82 pJ.
     - moderate
     - Energy counted until the supplies settle. Data wordlines start one delay cell after the replica
       wordline.
     - ``benches/energy.sp``, ``benches/split.sp``
   * - 42
     - README gave no input hold, no rule for edges during the wake reset and no Q load, and called Q a
       valid count while the window was open.
     - minor
     - README and the model's notes state them.
     - README, ``model/README.md``
