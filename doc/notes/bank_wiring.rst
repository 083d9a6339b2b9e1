Wiring of the drawn sinc² bank
==============================

The first drawing kept the schematic's group nodes (``ap``, ``bp``, ``an``,
``bn`` of every cell). Each unit was split into two halves placed
point-symmetric about the array centre, in four rows of 48 columns, so the
halves of a group sat in columns c and 47-c. A TopMetal2 track over each
column took the group down to a routing channel of 42 Metal3 tracks at 0.8 um
pitch, which joined the two columns of each group, and the group's switches
stood under one of them. The layout was DRC clean and matched the schematic.

Cause. The extracted wiring on the group nodes ran from 49 to 134 fF, mostly
coupling between neighbouring channel tracks, and it grew with the span of the
group's columns (0.2 fF per um) rather than with its unit count. A coefficient
of one unit carried as much wiring as one of four. Referred to dec, the taps of
bank 0 became 188, 303, 393, 475, 434, 302 and 173 fF against 100, 200, 300,
400, 300, 200 and 100 fF, which predicts 25 dB of alias rejection. The bank
bench on that extraction (with the switches drawn one finger a unit) printed
33.1 dB at typical.

Fix. Every half unit has its own node and its own three switches at half a
unit's size (integrate 4u, read 2u, reset 1u), in the schematic
(``sinc_half``) and in the layout. The halves of a group are joined only
through their switches when they are read, so no wire crosses the array. Each
half's plate reaches its own TopMetal2 track over both rows and drops straight
to its switches, and every half is drawn alike. The extracted wiring is 12.07
to 12.68 fF on every half node, the spread being the array's edge columns, and
the bank bench printed 66.7 dB at typical.

Cost. The extracted bank has 576 one-finger transistors against 126
multi-finger instances in the schematic. The bank bench takes about 6 to 8 CPU
minutes a corner at 50 ps steps on the shared machine, against 2 minutes for
the schematic bank, and the whole-channel run at typical with both paths on
the extraction had not finished after its 60 minutes, against about 21 minutes
on the schematic. The channel configuration therefore still simulates the
schematic bank. The first half of every group keeps the group's node name, so
``v(xdut.xsinci.xbank0.xc0.ap)`` still exists on the schematic and
``v(xdut.xsinci.xbank0_xc0_ap)`` on the extraction. It is one half of the group
only: the other halves are ``ap1``, ``ap2`` and so on, and a bench that charges a
cell with ``.ic`` must set every half.

The settle bench at slow_cold, in a scratch copy that charges every
half of bank 0 and probes the first half of each cell, printed a residue of
3.25% with both paths on the extraction, against 0.55% for the same copy on
the schematic and a 1% limit (the unchanged bench, which charges only the first
half of each group, printed 0.76% on the schematic). The likely share is the
capacitance of the sampling lines, which the extraction puts at 146 to 194 fF
a line (780 um of Metal3 and 48 switch drains), and the 12.7 fF of wiring on
every half node. The per-half drawing was replaced (see Run time of the drawn
bank) before this was mended.

Smaller slips found by the checks: a Metal4 stub that stopped 50 nm short of
its Via4 left every group open (LVS), and Via1 on a Metal1 stripe of 0.26 um
with no endcap broke V1.c1 on 288 transistors until the stripe was lengthened
by 50 nm. When the lines were shielded, the shield below one row's last
terminal line and the shield above the next row's first gate line stood
0.1 um apart (M3.b, DRC). The read and reset rows now take no shield above
their first gate line, where the one below the row before serves.

The per-half nodes were later given up for their simulation time, and the
group nodes came back with a bus per group that spans the whole array (see Run
time of the drawn bank).

Margin of the group-bus drawing
-------------------------------

The group-bus drawing meets the bank's 40 dB with little to spare (42.7 dB at
fast_cold after the sampling lines were shielded), against 62.4 dB for the
schematic bank. Four rearrangements were tried on scratch copies of the
script and judged by the bank bench at typical, where the drawing as built
reads 44.6 dB:

.. list-table::
   :header-rows: 1

   * - Variant
     - Alias rejection at typical (dB)
   * - buses in p and n pairs of one group, 4 um apart, pairs 8 um apart
     - 42.9
   * - the same with a grounded shield between pairs
     - 44.6
   * - pairs 12 um apart
     - 43.8
   * - units placed bank by bank instead of cell by cell
     - 44.2

None helped, so the coupling between neighbouring buses and between the plates
of neighbouring banks (up to 18 fF between cell-3 groups of adjacent banks) is
not what sets the margin. What remains is the wiring on each group node, 42 to
92 fF to ground and 92 to 152 fF in all, whatever the group's unit count.
Making it follow the unit count needs a group's halves close together, which
the point-symmetric placement over two rows does not allow. The variants were
not kept.
