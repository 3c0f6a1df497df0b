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
