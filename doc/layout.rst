Drawn sinc² bank
================

The I-path ``sinc_core`` is drawn by ``layout/sinc_core.tcl``, a Magic script
that ``make layout`` runs into ``build/layout`` (``sinc_core.mag``, its GDS and
Magic's extraction ``sinc_core.ext``). Its configuration
``signoff/sinc_core.toml`` checks DRC in the kit's KLayout decks, LVS against
``spice/sinc_core.spice`` and extracts capacitance only. The channel
configuration ``signoff/rio_sinc.toml`` gives ``sinc_core`` its layout, so
every transient bench of the channel (channel, settle, power, impulse)
simulates this extraction on both paths. Probes use the extraction's flat
names (``xdut.xsinci.xbank0_xc0_ap``).

.. image:: sinc_core_layout.png

The picture is written by ``python3 layout/picture.py`` from the GDS that
``make layout`` builds, with the kit's layer colours.

Floorplan
---------

The 96 units of 100 fF (3 banks, 4 cells, 4 units, 2 sides) are drawn as 192
halves of 5.72 um square (50 fF) in two blocks of 14 columns by 7 rows, at
9.1 um by 8.4 um, one above and one below a band of buses. Each block is
ringed by dummy halves, whose top plates are tied to the Metal5 under them.
The switches stand in lanes left of the band, and the output hold capacitors
below the lanes.

The two halves of a unit sit at the same distance r from the band, one in
column c of the upper block and one in column 13 - c of the lower block, so
they are point-symmetric about the array centre and every coefficient group,
bank and side has its centroid there.

Each unit has its own bus, a Metal4 line across the whole band. A half's top
plate drops through TopVia1 onto an island in the Metal5 sheet, runs down its
column on Metal4 under the other halves to the band edge, and crosses the band
on Metal2 under a Metal3 sheet to its unit's bus. The two drops of a unit add
up to (2r + 3) rows plus the band's height whatever the bus's place in the
band, and every group's units average r = 3, so a group's buses and drops
grow with its unit count. Every drop and bus runs between grounded lines of
its own layer, 0.21 um off, and the Metal3 sheet keeps the Metal2 drops from
the Metal4 buses where they cross. A column carries eight drop slots. The
buses of a column pair alternate between units whose upper half is in the
left and in the right column, so that an upper drop and a lower drop can share
a slot in the band.

Units are assigned to column pairs and rows by the table at the head of the
script:

.. list-table::
   :header-rows: 1

   * - Column pairs
     - Groups
   * - (0, 13) to (2, 11)
     - the one-unit groups of two bank-sides (A0, B2) and the three-unit
       groups (A2, B0) of two bank-sides each
   * - (3, 10) to (5, 8)
     - the one-unit groups of two bank-sides and the two- and four-unit
       groups (A1, A3) of two bank-sides each
   * - (6, 7)
     - the two-unit groups B1 of all six bank-sides, and two dummies at r = 3

Switch lanes
------------

A group's buses end on a Metal4 connector left of the band, which drops to a
Metal2 node strip along the group's lane. The strip joins the drains of the
group's three switches, one finger each along the lane, so the extraction
holds one device per schematic switch (126 a path). The devices of a kind are
right-aligned, so that the vertical Metal4 lines cross every device of their
row in its last 8, 4 or 2 um:

.. list-table::
   :header-rows: 1

   * - Row
     - Width a unit
     - Phase lines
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

Terminal lines have a grounded line on each side, and the Metal3 sheet lies
between the lines and the lanes. The source and drain contacts stand 0.45 um
off the gate, so that the Metal1 strips along a finger are 0.93 um apart. Each
lane ends in a substrate tap under grounded Metal1 and Metal2, which separates
it from the next and keeps every device well within the 20 um latch-up reach.
A lane takes four bus slots, five for a four-unit group. All transistors are
0.13 um long.

The hold capacitors (23.04 um square, 0.8 pF each) sit on their own Metal5
plate below the lanes, and each top plate reaches its output line through
TopVia1 on an island in that plate. Sheets wider than 30 um get holes where
no drop runs (the slit rules).

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - vss
     - Metal5 at the lower left corner of the lower block
   * - vcm, n0p, n0n, n1p, n1n, outp, outn, ph0 to ph20
     - lower end of the Metal4 line

Common centroid
---------------

The extraction has no gradient, so the centroid is judged from the drawing.
``measure.centroid`` reads Magic's extraction of the built layout, takes every
cap_cmim on a group node as a half unit, names its group from the phase lines
of that node's read and integrate switches, and prints the largest distance of
any group's area centroid from the centroid of all 192 halves. The row
``unit_centroid`` allows 0.5 um, half of what one half moved by one row does
to the largest group (8.4 um over 8 halves). The drawn array gives
4.0e-14 um, 42 groups and 192 halves.

The planted fault ``tests/faults/layout_unmirrored_column.patch`` trades the
lower halves of rows 2 and 4 in column 0, so that one half of group A of bank 0,
cell 2, side p and one of group B of bank 0, cell 0, side n are no longer
point-symmetric to their upper halves. The connections stay the same, so LVS
passes, and the centroid figure reads 2.8 um (``signoff run
signoff/sinc_core.toml --only faults``: caught by ``unit_centroid``).

Checks and wiring
-----------------

``signoff run signoff/sinc_core.toml --only drc,lvs,pex`` passes DRC in the
kit's KLayout decks (density excepted) and LVS, and gives an area of
75,698 um². The extraction holds 126 transistors, 290 cap_cmim (192 halves,
96 dummies, 2 hold capacitors) and 680 wiring capacitors.

``measure.wiring`` (bench ``wiring``) prints the extracted wiring of every
group, sampling and output node and the alias rejection that these
capacitances leave for the bank bench's drive with ideal, settled switches
(row ``wiring_rejection``, at least 52 dB). At typical, on the extraction:

.. list-table::
   :header-rows: 1

   * - Node
     - To vss (fF)
     - To nets with samples (fF)
     - Out of proportion (fF)
   * - one-unit group
     - 188.7 to 191.5
     - 3.3 to 4.3
     - 6.1 to 9.0
   * - two-unit group
     - 367.2 to 369.7
     - 6.6 to 8.4
     - 4.0 to 4.6
   * - three-unit group
     - 544.6 to 547.6
     - 8.8 to 11.6
     - -1.3 to -1.0
   * - four-unit group
     - 720.1 to 723.8
     - 13.0 to 16.4
     - -6.8 to -6.5
   * - n0p, n0n, n1p, n1n
     - 134.3 to 139.3
     - 10.5 to 10.7
     -
   * - outp, outn, besides the 0.8 pF hold capacitor
     - 149.3 to 150.9
     - 16.6
     -

The wiring is 1.86 times the units' capacitance, almost all of it in
proportion to the unit count. The computed rejection is 55.28 dB at typical,
55.72 dB at the slow corners and 54.80 dB at the fast corners (``signoff sim
signoff/sinc_core.toml wiring --corner NAME``).

Bank bench
----------

The bank bench (``benches/bank.sp``) drives the extracted bank's sampling
nodes with held samples of two tones of 50 mV differential peak through about
300 ohm of rppd, clocks it from the sequencer RTL through the phase drivers,
and takes a 32-sample FFT of the held output. Figures of ``signoff sim
signoff/sinc_core.toml bank --corner NAME``, on the extraction (27 s of CPU at
typical, 40 s on the first drawing):

.. list-table::
   :header-rows: 1

   * - Corner
     - Alias rejection (dB)
     - In-channel gain (dB)
   * - typical
     - 60.03
     - -0.77
   * - slow_cold
     - 54.88
     - -0.99
   * - slow_hot
     - 54.02
     - -1.00
   * - fast_cold
     - 57.38
     - -0.64
   * - fast_hot
     - 58.12
     - -0.67

The row ``bank_alias_rejection`` needs 40 dB. The first drawing, a row of 96
columns with a bus a group across the whole array, read 42.65 to 47.22 dB in
the sign-off run of ``.ci/run``.

The bench ``taps`` (``benches/bank_taps.sp``) holds one sample of one window
on a sampling node at a time, for every cell of every bank, and
``measure.taps`` prints the eight taps referred to the node (scaled to 16
units), their largest spread over the banks, the largest weight that a sample
puts on an output read before it was taken (``newer``) and the output hold
factor. At typical, on the extractions:

.. list-table::
   :header-rows: 1

   * - Drawing
     - c0 to c7
     - Spread
     - Newer
     - Hold
   * - planned
     - 1, 2, 3, 4, 3, 2, 1, 0
     -
     -
     -
   * - this one
     - 1.023, 2.009, 2.985, 3.967, 2.973, 2.009, 1.027, 0.007
     - 0.050
     - 0.017
     - 0.186
   * - the first drawing
     - 1.206, 1.982, 2.815, 3.889, 2.830, 2.057, 1.265, -0.044
     - 0.049
     - -0.079
     - 0.328

The hold factor is the hold capacitor's share of the read charge, smaller
here because the read groups carry their wiring.

Channel benches on the extraction
---------------------------------

The channel run at typical (``signoff sim signoff/rio_sinc.toml channel
--corner typical --samples 0``) on this extraction gives a conversion gain of
17.93 dB and an alias rejection of 67.07 dB in 199.8 s of analysis and 28,944
time points. On the first drawing the same command gave 21.04 dB and 61.92 dB
in 218.5 s and 28,660 time points, with 2,769 elements in the extracted bank
against 1,096 here. The wiring adds to each cell's capacitance and lowers the
charge-sampling gain, and the other corners were not run on this drawing.
