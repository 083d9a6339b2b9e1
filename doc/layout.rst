Drawn sinc² bank
================

The I-path ``sinc_core`` is drawn by ``layout/sinc_core.tcl``, a Magic script
that ``make layout`` runs into ``build/layout`` (``sinc_core.mag``, its GDS and
Magic's extraction ``sinc_core.ext``). Its configuration
``signoff/sinc_core.toml`` checks DRC in the kit's KLayout decks, LVS against
``spice/sinc_core.spice`` and extracts capacitance only. The channel
configuration ``signoff/rio_sinc.toml`` gives ``sinc_core`` its layout, so
every transient bench of the channel (channel, settle, power, impulse)
simulates this extraction on both paths, and the schematic carries no
estimated wire loads.

.. image:: sinc_core_layout.png

The picture is written by ``python3 layout/picture.py`` from the GDS that
``make layout`` builds, with the kit's layer colours.

Floorplan
---------

The 96 units of 100 fF (3 banks, 4 cells, 4 units, 2 sides) are drawn as 192
halves of 5.72 um square (50 fF), in two rows of 96 columns at 8 um pitch,
ringed by dummy halves whose top plates are tied to the bottom plates. The
two halves of a unit sit in columns c and 95-c on opposite rows, point-symmetric
about the array centre, so every coefficient group, every bank and every side
has its centroid at the centre.

Every group has one node (``ap``, ``bp``, ``an``, ``bn`` of each cell, 42 in
all) and one switch of each kind. From top to bottom the block holds the array,
a field of 42 group buses, and three rows of switches.

Each half's top plate reaches its own TopMetal2 track through TopVia2. The
track runs over both rows of its column (at x + 2 um for the bottom row and
x + 6 um for the top row) and drops through TopVia2, TopVia1 and Via4 to a
Metal4 line, which runs straight down to the group's bus and lands on it
through one Via3. The buses are Metal3, 0.3 um wide at 4 um pitch, and every
one spans the whole array width, so every group carries the same bus whatever
the distance between its columns. Each bus carries the extraction's name of
its node as a label at its left end (``xbank0_xc0_ap`` and so on).

The three switches of a group stand one above the other in the middle of a
column that holds one of the group's halves (x + 4 um, between the two tracks),
and their node contacts rise on Metal4 to the group's bus. Each switch is one
finger with the group's total width, so the extraction holds exactly one
device per schematic switch (126 a path):

.. list-table::
   :header-rows: 1

   * - Row
     - Width a unit
     - Gate lines
     - Terminal lines
   * - integrate
     - 8 um
     - ph0 to ph11 (bank b, cell k: ph[4b+k])
     - n0p, n0n, n1p, n1n
   * - read
     - 4 um
     - ph12 to ph14 (group A), ph15 to ph17 (group B)
     - outp, outn
   * - reset
     - 2 um
     - ph18 to ph20
     - vcm

A 4-unit group thus has a 32 um integrate switch. Each row has its Metal3
gate lines above, its terminal lines below and a substrate tap on both sides,
which keeps the widest devices within the 20 um latch-up reach (LU.b). Gate
and terminal lines are 0.3 um wide at 1.6 um pitch, with a grounded Metal3
shield between neighbours and outside each group of terminal lines. The
shields start at the ground column on the left edge. Unshielded at 0.8 um,
neighbouring lines coupled 63 fF across the array, which upset settling
(see the notes on the settling bench). All
transistors are 0.13 um long. The output hold capacitors (23.04 um square,
0.8 pF each) stand at the right end of the array and reach outp and outn
through their own via stacks. Bottom plates are Metal5 strips, one a column,
joined in the dummy rows and taken to the substrate taps at the left edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - vss
     - Metal5 strip at the left edge
   * - vcm, n0p, n0n, n1p, n1n, outp, outn
     - left end of the Metal3 terminal line
   * - ph0 to ph20
     - left end of the Metal3 gate line

Unit assignment
---------------

For cell k of bank b, the near columns are c = 12k + 4b and c + 1 for side p
and c + 2 and c + 3 for side n. The far columns are 95 - c and so on, with
the rows of each column mirrored.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group A, B halves
     - Near column c (bottom, top)
     - Column c + 1 (bottom, top)
   * - 0
     - 2, 6
     - A, B
     - B, B
   * - 1
     - 4, 4
     - A, A
     - B, B
   * - 2
     - 6, 2
     - A, A
     - A, B
   * - 3
     - 8, 0
     - A, A
     - A, A

Common centroid
---------------

The extraction has no gradient, so the centroid is judged from the drawing.
``measure.centroid`` reads Magic's extraction of the built layout, takes every
cap_cmim on a group node as a half unit, names its group from the gate lines
of that node's read switch (to outp or outn) and integrate switch, and prints
the largest distance of any group's area centroid from the centroid of all 192
halves. The row
``unit_centroid`` allows 0.5 um, half of what one half moved by one row does to
the largest group (8 um over 8 halves). The drawn array gives 1.7e-13 um, 42
groups and 192 halves (``python3 -m measure.centroid build/layout/sinc_core.ext``
on the layout that ``make layout`` built from this script).

The planted fault ``tests/faults/layout_unmirrored_column.patch`` writes one far
column in the near column's row order instead of mirroring it. Wiring and
capacitance are unchanged, so LVS and the bank bench pass, and the centroid
figure reads 4 um.

Checks
------

``signoff run signoff/sinc_core.toml`` ends SIGNOFF PASS: DRC in the kit's
KLayout decks (density excepted) and LVS pass, the extraction is capacitance
only, the area is 264,370 um², and the planted fault is caught by
``unit_centroid``. The extraction holds 126 transistors and 2,249 wiring
capacitors. The wiring on a group node is 92 to 152 fF, of which 42 to 92 fF
is to ground, and each sampling line carries 149 to 157 fF to ground.

The bank bench (``benches/bank.sp``) drives the extracted bank's sampling nodes
with held samples of two tones of 50 mV differential peak through about
300 ohm of rppd, clocks it from the sequencer RTL through the phase drivers,
and takes a 32-sample FFT of the held output. Figures of the sign-off run of
``.ci/run``, on the extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Alias rejection (dB)
     - In-channel gain (dB)
   * - typical
     - 44.64
     - -0.64
   * - slow_cold
     - 46.79
     - -0.69
   * - slow_hot
     - 47.22
     - -0.70
   * - fast_cold
     - 42.65
     - -0.61
   * - fast_hot
     - 42.85
     - -0.65

The row ``bank_alias_rejection`` needs 40 dB. The five runs took 328 s of wall
time side by side, with the channel sign-off on the same cores, and about
150 s alone. The schematic bank, with no wiring, gave 62.4 dB at typical in a
scratch copy of the same deck, and the per-half drawing 55.4 to 66.7 dB. The
shared bus spans the whole array, so its capacitance is not in proportion to
the group's unit count, and that sets the rejection
(``doc/notes/bank_wiring.rst``).

Channel benches on the extraction
---------------------------------

The channel configuration gives ``sinc_core`` its layout (a ``[[cell]]`` entry
with ``parasitics = "c"``), so the channel, settle, power and impulse benches
run on this extraction in both paths. Their probes use the extraction's flat
names (``xdut.xsinci.xbank0_xc0_ap``). Three changes were needed before the
extraction gave sound figures, each with its note: the transient decks select
KLU and a 1 Gohm shunt, because the operating point otherwise failed and the
LNTA started with its outputs at the supply; the sampling and gate lines are
shielded, because the n1 bus kicked the n0 bus in the middle of a window; and
every floating node of the sampling network starts at vcm, because vcm sagged
under the first resets and the common mode drifted through the record.
