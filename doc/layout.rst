Drawn core
==========

The leaf cells of the core are drawn in Magic on IHP SG13G2 with sg13_lv devices, from one Tcl script,
``layout/core.tcl``. Every device is painted by hand from diffusion, poly, contacts and vias, so no kit
cell, PCell or generator is used. The script writes a Magic cell and a GDS file for each block into
``build/layout``.

.. image:: core_layout.png

Cells
-----

Three styles are used. The six-transistor cells are drawn on the planned array pitch, the sense amplifier
is drawn device by device (see below), and every other cell is built from row cells: NMOS devices above a VSS rail with substrate taps, PMOS devices below a supply rail
with well taps, and a channel between them with one horizontal Metal2 track per net. NMOS terminals rise
to their track on Metal1 and PMOS terminals drop to it on Metal3, so the two rows never meet on one layer.

In ``precharge``, ``trim_load`` and ``rbl_pre`` each device is drawn alone, and a device with several
fingers is drawn as that many devices. In ``se_gen`` neighbouring devices that share a net abut on one diffusion contact, the fingers of one device alternate in direction and take their gate
through a single contact joined by a poly bar, and each track is placed near the row that holds most of
its terminals, to shorten the rises and drops.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Size (um)
     - Area (um²)
     - Wiring (fF)
   * - ``precharge``
     - 3
     - 5.61 x 3.31
     - 18.6
     - 4.2
   * - ``sense_amp``
     - 21
     - 8.0 x 10.79
     - 86.3
     - 12.9
   * - ``replica_cell``
     - 6
     - 4.0 x 2.6
     - 10.4
     - 2.2
   * - ``dummy_cell``
     - 6
     - 4.0 x 2.6
     - 10.4
     - 2.1
   * - ``trim_load``
     - 28
     - 33.66 x 9.05
     - 305
     - 42
   * - ``se_gen``
     - 68
     - 27.42 x 28.11
     - 771
     - 94
   * - ``replica_col``
     - 125
     - 41.44 x 41.66
     - 1726
     - 84

The wiring column is the capacitance that Magic extracts for the cell alone (``signoff run signoff/core.toml``
in the clean-clone run of d3cdc68 for ``trim_load``, ``se_gen`` and ``replica_col``).

The replica and dummy cells follow the ordinary logic rules, 4.0 um along the wordline and 2.6 um along the
bitline, in the orientation of the array. The pass gates, pull-downs and pull-ups are 0.15, 0.3 and 0.15 um
wide. RBL and VDDA run vertically on Metal2 through the cell, VSS and VDDA are horizontal Metal1 rails on
the cell edges, and the replica wordline leaves the cell on Metal1 at its left edge. The stored node is
held at zero because the opposite node is tied to VDDA.

The replica column stacks 16 cells, the eight replica cells at the bottom and the eight dummies above,
with every second cell flipped so that neighbours share rails, taps and well. VSS and RWL straps run on
Metal2 on the left of the stack. The trim load and the RBL precharge device sit to the right at 2 um
from the array well, because their well is on VDDP, and reach RBL over Metal3. The number of replica
cells, the cell count and the trim load's sizes are variables at the head of their sections in the
script.

The sense amplifier is 8.0 um wide, the pitch of two columns, and is drawn directly rather than from
row cells. The StrongARM core is the lower band and the output latch the upper one, flipped so that the
two share the VDDP rail and its well taps. Each band is the mirror image of itself about the cell's
axis, with the set half of the latch on the right. In the core the NMOS latch pair and the input pair
form one diffusion strip, out_bl, drain_bl, tail, drain_blb, out_blb, and the tail device is a 0.5 um
tongue of the tail diffusion below the axis with a horizontal gate. The PMOS strip above is aligned so
that out_bl and out_blb run straight up on Metal1, and the NMOS and PMOS gates of each latch inverter
share one poly across the channel. The channel tracks run, from the NMOS row up: the input contacts, se,
the two drains left and right of the axis, and the two latch node tracks. Out_bl and out_blb exchange
tracks over the axis, out_bl on Metal3 and out_blb on Metal2, so that both couple alike to se and the
drains. An uneven coupling of a few tenths of a femtofarad on these nodes shifts the decision by more
than the 50 mV split of the block bench.

The output latch is a pair of cross-coupled NAND gates driven by out_bl and out_blb. Reset pulls bit low
and opens its pull-up, so bit stays low while se keeps firing in test mode. Out_bl and out_blb drive the
bottom device of each NMOS stack, which is on in either latch state, so that both see the same load. The
gates of the latch band also share their poly between the rows, and out_bl and out_blb rise to them on
Metal3 from their poly contacts in the core. The two VSS rails are joined on a Metal2 strap at the left
edge.

The sense enable generator is drawn as three bands of row cells, which are flattened into one cell. The
read path is the lower band, with the enable gate, the trip inverter and its buffers, the SE_N stack and
the SE driver. The replica loop band is flipped above it so that the two share the VDDP tap, and holds
the RBLOK detector and the PRE_RING, RING_N and RING gates with the RING delay. The upper band shares
the loop band's VSS tap and holds the hold latch, the PRE and TMODE_N inverters and the RWLEN select.
A net has a track only in the bands that hold its devices. RBL, SE, TMODE, TMODE_N, RPRE_N, PRE_RING
and RING_D pass between bands on Metal3, each at one of its own PMOS columns, which no other net uses
in that band, and jog on Metal4 where the columns of the two bands do not line up. The bands are offset
so that RBL and RPRE_N run straight. The VSS rails are joined at the left edge and the VDDP rails at
the right edge, both on Metal2.

Building
--------

``make layout`` runs Magic without a display on the script and writes ``build/layout``. It also writes
``build/layout/replica_col.spice``, the column's schematic for LVS: ``spice/replica.sp`` without its
estimated RBL wire, followed by the netlists of its leaf cells. ``klayout -zz -r layout/plot.py`` redraws
``doc/core_layout.png`` from the GDS files.

The checks are configured in ``signoff/core.toml`` and run with ``signoff run signoff/core.toml``, which
covers the kit's KLayout DRC deck, LVS with Magic and Netgen, extraction of capacitance, one timing row
for each block at the five corners of the macro, and a planted fault. A sense amplifier input device
drawn 1.3 um wide in place of 1.5 um (``tests/faults/sense_input_width.patch``) must fail LVS.

Block benches
-------------

Each row runs a plain ngspice deck in ``benches/core`` on the extracted block, driven by kit inverters
and loaded by its next stage or a capacitor that stands for it.

.. list-table::
   :header-rows: 1

   * - Row
     - Measured
     - Limit (ns)
     - Schematic, tt (ns)
     - Drawn, tt / ss (ns)
   * - ``sense_decision``
     - se to the latch output, 50 mV split
     - 1.6
     - 0.30
     - 0.35 / 0.57
   * - ``bitline_restore``
     - PRE_N to BL at 90 % after a write of zero
     - 0.5
     - 0.24
     - 0.28 / 0.42
   * - ``replica_fall``
     - RWL to RBL at half supply, trim code 2
     - 0.3
     - 0.05
     - 0.10 / 0.17
   * - ``sense_enable_delay``
     - RBL to SE, 16 sense amplifiers on SE
     - 0.8
     - 0.12
     - 0.15 / 0.27

Limitations
-----------

The figures in this document come from ``signoff run signoff/core.toml`` on the layouts as now drawn
(2026-12-23, and 2026-12-24 for the precharge with its 0.5 um devices). The precharge, trim load and
replica column still take every net to a channel track. The sense enable generator has 84 fF of wiring,
with RING at 9.7 fF and RBLOK at 6.2 fF, mostly coupling between the rises of neighbouring devices. All drawn cells are simulated in the macro's rows through
``signoff/bagrbl.toml``. The block rows run at the five corners without mismatch, and the sense
amplifier's offset is measured on its schematic (``benches/blocks/blocks.toml``), not on the drawing. The
bit cell, write driver, output stage, decoder, control and always-on blocks are not drawn yet.
