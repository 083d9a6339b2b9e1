Run time of the drawn bank
==========================

The drawing described in Wiring of the drawn sinc² bank gave every half unit
its own node and its own three one-finger switches, so that no wire crossed the
array. Its extraction passed the bank bench at every corner, but it could not
go into the channel benches.

Cause. The extracted bank held 576 transistors a path against the 126 of the
schematic's group nodes, and ngspice's time per step grows with the device
count. The whole-channel run at typical with both paths on that extraction had
not finished after its 60 minutes, and the bank bench alone took 6 to 8 CPU
minutes a corner against its 3.

Fix. The bank is back to one node per coefficient group and side, with one
integrate, read and reset switch each at the group's total width (8, 4 and
2 um a unit). The halves keep their point-symmetric places. Each half drops
from its TopMetal2 track through one Via3 onto its group's Metal3 bus below
the array, and every bus spans the whole array width, so a group's wiring does
not depend on how far apart its columns are. Every switch is drawn as one
finger, because Magic extracts every gate stripe of a multi-finger transistor
as a device of its own. LVS merges such parallel devices, but the simulation
keeps them all. With one finger the extraction holds exactly one device per
schematic switch. The widest switch (32 um, integrate of a 4-unit group) needs
a substrate tap above its row as well as below it (LU.b).

The bus pitch was chosen on the bank bench at fast_cold, the worst corner, on
the extraction:

.. list-table::
   :header-rows: 1

   * - Buses
     - Wiring on a group node (fF, typical)
     - Alias rejection at fast_cold (dB)
   * - 2 um pitch
     - 91 to 137, of which 41 to 72 to other groups
     - 40.1
   * - 2 um pitch, grounded line between buses
     - 138 to 194, of which 19 to 34 to other groups
     - 39.3
   * - 4 um pitch
     - 90 to 150, of which 32 to 59 to other groups
     - 41.8

Grounding the space between buses removed most of the coupling but added more
capacitance to vss than it removed, and any capacitance on a group node that is
not in proportion to its unit count bends the taps. The wider pitch is kept.
The bus field is then 168 um tall, and the block takes 249,620 um² against the
66,615 um² of the per-half drawing.

Remaining. The channel run at typical with both paths on this extraction took
1,178 s of CPU (``signoff sim signoff/rio_sinc.toml channel --corner typical
--samples 0``, 27,549 time points), against the 10 minutes budgeted for it and
about 14 minutes with the schematic bank. The extraction adds about 2,300
wiring capacitors a path, and the device count is that of the schematic, so
the rest of the channel sets most of the time.
