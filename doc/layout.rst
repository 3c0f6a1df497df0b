Drawn core
==========

The leaf cells of the core are drawn in Magic on IHP SG13G2 with sg13_lv devices, from one Tcl script,
``layout/core.tcl``. Every device is painted by hand from diffusion, poly, contacts and vias, so no kit
cell, PCell or generator is used. The script writes a Magic cell and a GDS file for each block into
``build/layout``.

.. image:: core_layout.png

Cells
-----

Two styles are used. The six-transistor cells are drawn on the planned array pitch. Every other cell is
built from row cells: NMOS devices above a VSS rail with substrate taps, PMOS devices below a supply rail
with well taps, and a channel between them with one horizontal Metal2 track per net. NMOS terminals rise
to their track on Metal1 and PMOS terminals drop to it on Metal3, so the two rows never meet on one layer.

In ``precharge``, ``trim_load`` and ``rbl_pre`` each device is drawn alone, and a device with several
fingers is drawn as that many devices. In ``sense_amp`` and ``se_gen`` neighbouring devices that share a
net abut on one diffusion contact, the fingers of one device alternate in direction and take their gate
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
     - 5.61 x 3.61
     - 20
     - 4.3
   * - ``sense_amp``
     - 29
     - 8.0 x 19.97
     - 160
     - 42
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
     - 25
     - 33.66 x 9.05
     - 305
     - 37
   * - ``se_gen``
     - 66
     - 44.97 x 10.87
     - 489
     - 105
   * - ``replica_col``
     - 122
     - 41.44 x 41.66
     - 1726
     - 78

The wiring column is the capacitance that Magic extracts for the cell alone.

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

The sense amplifier is 8.0 um wide, the pitch of two columns, and is stacked from three row cells. The
StrongARM core (``sense_core``) is in the middle, the clear half of the SR latch (``sense_clear``) below
it and the set half (``sense_set``) above it. Both latch halves are flipped, so that the core shares its
VSS rail with the clear half and its VDDP rail with the set half. In the core the input pair and the NMOS
latch pair form one diffusion strip, out_bl, drain_bl, tail, drain_blb, out_blb, and the six PMOS
devices above it form one strip centred on the same axis, so that the right half is the mirror image of
the left. The tail device stands at the left of the NMOS row. Each pair of nets (drain_bl and drain_blb,
bl and blb) shares one track, left and right of the axis. The tracks run, from the NMOS row up: tail,
out_bl, the drains, out_blb, the inputs and se, so that se is next to neither latch node.

Out_bl and out_blb leave the core at its right edge and run on Metal3 to the set and clear halves. Bit and
bit_n cross the core on Metal4. The clear half's VDDP rail is tied to the core on a Metal2 strap at the
left edge, and the set half's VSS rail on a Metal4 strap beside it.

The sense enable generator is one pair of rows, ordered by stage from the RBL input on the left to the
hold latch on the right. The SE_N stack and the SE driver are drawn finger by finger, SE on the contacts
between the driver fingers, and the NMOS row leaves a gap under the PMOS driver so that the ring logic
after it lines up in both rows.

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
     - 0.34
     - 0.65 / 1.08
   * - ``bitline_restore``
     - PRE_N to BL at 90 % after a write of zero
     - 0.5
     - 0.17
     - 0.19 / 0.29
   * - ``replica_fall``
     - RWL to RBL at half supply, trim code 2
     - 0.3
     - 0.05
     - 0.09 / 0.16
   * - ``sense_enable_delay``
     - RBL to SE, 16 sense amplifiers on SE
     - 0.8
     - 0.12
     - 0.16 / 0.28

Limitations
-----------

Every net still reaches a channel track, so the cells carry more wire than their devices need. The sense
amplifier has 42 fF of wiring, with about 8 fF on each of out_bl and out_blb, and its decision time is
1.9 times the schematic's at tt. Bit and bit_n, which cross the core to join the two latch halves, carry
about 8 fF each. The sense enable generator has 105 fF, of which 6 fF is on SE, and mode and ring nets such
as TMODE, TMODE_N, RBLOK and RING span most of its width. Both cells are above the wiring budgets that
the macro's read energy sets (15 fF and 60 fF), so they are not yet placed in the macro's rows. The next
step is to connect aligned NMOS and PMOS terminals directly and to share gates in poly across the channel.

The core's out_bl and out_blb lie on different tracks, and the tail device and the exits to the latch
halves make the core asymmetric outside its two diffusion strips. The input offset of this drawing has
not been measured. The rows run at the five corners without mismatch. The bit cell, write driver, output
stage, decoder, control and always-on blocks are not drawn yet.
