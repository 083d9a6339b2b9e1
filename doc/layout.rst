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
halves of 5.72 um square (50 fF) in one array of 12 columns by 16 rows, at
9.1 um by 8.4 um, eight rows above and eight below the centre line, ringed by
dummy halves whose top plates are tied to the Metal5 under them. The switches
stand in lanes left of the array, one lane a group, and the output hold
capacitors below the lanes.

A group's halves form one cluster of consecutive rows in one column above the
centre line, and its mirror image below it in column 11 - c, so the two halves
of every unit are point-symmetric about the array centre and every
coefficient group, bank and side has its centroid there. The p and n sides of
a group sit in neighbouring columns, so that the plates a half faces across a
column gap are mostly its own group's. The one-unit groups sit next to the
centre line in the middle columns and the larger groups further out.

Each cluster has one Metal4 stub down its column, through its halves' pads,
to its group's bus, a Metal2 line under the array that continues the node
strip of the group's lane. Stubs run in six slots a column between grounded
Metal4 lines, buses have grounded Metal2 lines halfway between them, and a
Metal3 strip under every stub shields it where it crosses the buses of other
groups. Metal3 lies only under the stubs inside the array, since a full sheet
there nearly doubled every bus.

One bus a group is not in proportion to the group's units by itself, so every
bus runs on past its farther stub, first under the array and then between
grounded lines in a ballast field right of the ring, until its group carries
the same wiring a unit as the worst one-unit group. The lengths are set from
the extraction of this drawing, to 0.01 fF.

Switch lanes
------------

A group's lane holds its reset, read and integrate switches in that order from
the array, one finger each along the lane, so the extraction holds one device
per schematic switch (126 a path), and the node strip need only reach the
integrate device. The devices of a kind are right-aligned, so that the
vertical Metal4 lines cross every device of their row in its last 2, 4 or
8 um:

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

Terminal lines have a grounded line on each side, and a Metal3 sheet lies
between the lines and the lanes. The source and drain contacts stand 0.45 um
off the gate, so that the Metal1 strips along a finger are 0.93 um apart and
a group holding its sample couples a quarter as much to its sampling line.
All transistors are 0.13 um long.

The hold capacitors (23.04 um square, 0.8 pF each) sit on their own Metal5
plate below the lanes, and each top plate reaches its output line through
TopVia1 on an island in that plate. Sheets wider than 30 um get holes where
no line runs (the slit rules).

.. list-table::
   :header-rows: 1

   * - Port
     - Label
   * - vss
     - Metal5 of the array's ground sheet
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
2.1e-14 um over 42 groups and 192 halves (``signoff sim
signoff/sinc_core.toml centroid``).

The planted fault ``tests/faults/layout_unmirrored_column.patch`` draws the
lower halves of the clusters of columns 0 and 11 in their own column instead
of the mirror column, so the groups of those columns are no longer
point-symmetric about the array centre. The connections stay the same, so LVS
passes, and the centroid figure reads 50.05 um (caught by ``unit_centroid``
in the fault run of ``signoff run signoff/sinc_core.toml``).

Checks and wiring
-----------------

``signoff run signoff/sinc_core.toml`` passes DRC in the kit's KLayout decks
and LVS, and gives an area of 69,042 um². The extraction (``signoff extract
signoff/sinc_core.toml sinc_core``) holds 126 transistors, 254 cap_cmim (192
halves, 60 dummies, 2 hold capacitors) and 665 wiring capacitors.

``measure.wiring`` (bench ``wiring``) prints the extracted wiring of every
group, sampling and output node and the alias rejection that these
capacitances leave for the bank bench's drive with ideal, settled switches
(row ``wiring_rejection``, at least 52 dB). At typical, on the extraction
(``signoff sim signoff/sinc_core.toml wiring --corner typical``):

.. list-table::
   :header-rows: 1

   * - Node
     - To vss (fF)
     - To quiet nets (fF)
     - To nets with samples (fF)
     - Out of proportion (fF)
   * - one-unit group
     - 32.5 to 33.0
     - 0.3
     - 2.3 to 2.8
     - 0.00
   * - two-unit group
     - 66.6 to 67.8
     - 0.5
     - 2.9 to 4.1
     - 0.00
   * - three-unit group
     - 100.2 to 101.2
     - 0.7
     - 4.9 to 5.9
     - -0.01 to 0.01
   * - four-unit group
     - 134.7 to 137.3
     - 0.8
     - 4.3 to 6.9
     - -0.01 to 0.00
   * - n0p, n0n, n1p, n1n
     - 100.2 to 101.1
     - 0.8 to 0.9
     - 9.4 to 9.5
     -
   * - outp, outn, besides the 0.8 pF hold capacitor
     - 113.8 to 115.4
     - 0.9 to 1.0
     - 16.6
     -

The wiring to vss is 0.356 times the units' capacitance at typical (0.324 at
the slow corners and 0.395 at the fast ones), in proportion to the unit count
within 0.01 fF. The computed rejection is 55.00 dB at typical, 55.35 dB at the
slow corners and 54.58 dB at the fast corners (``signoff sim
signoff/sinc_core.toml wiring``).

Bank bench
----------

The bank bench (``benches/bank.sp``) drives the extracted bank's sampling
nodes with held samples of two tones of 50 mV differential peak through about
300 ohm of rppd, clocks it from the sequencer RTL with the routed delays
through the phase drivers, and takes a 32-sample FFT of the held output. Its
post script also runs the real-number model in bank mode (row
``bank_model_agreement``). Figures of the sign-off run of ``.ci/run``, on the
extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Alias rejection (dB)
     - In-channel gain (dB)
     - Model's rejection (dB)
   * - typical
     - 55.72
     - -0.53
     - 55.97
   * - slow_cold
     - 58.88
     - -0.53
     - 57.06
   * - slow_hot
     - 58.78
     - -0.57
     - 57.09
   * - fast_cold
     - 54.81
     - -0.49
     - 55.06
   * - fast_hot
     - 54.79
     - -0.52
     - 55.11

The row ``bank_alias_rejection`` needs 40 dB. The first drawing, a row of 96
columns with a bus a group across the whole array, read 42.65 to 47.22 dB in
an earlier sign-off run, and the compact drawing before this one 54.02 to
60.03 dB (``doc/notes/bank_compact.rst``).

The bench ``taps`` (``benches/bank_taps.sp``) holds one sample of one window
on a sampling node at a time, for every cell of every bank, until its select
has cleared, and ``measure.taps`` prints the eight taps referred to the node
(scaled to 16 units), their largest spread over the banks, the largest weight
that a sample puts on an output read before it was taken (``newer``) and the
output hold factor. Figures of ``signoff sim signoff/sinc_core.toml taps`` on
the extraction, with the routed delays:

.. list-table::
   :header-rows: 1

   * - Corner
     - c0 to c7
     - Spread
     - Newer
     - Hold
   * - planned
     - 1, 2, 3, 4, 3, 2, 1, 0
     -
     -
     -
   * - typical
     - 1.007, 1.997, 3.000, 4.001, 2.999, 1.998, 0.998, -0.000
     - 0.013
     - 0.026
     - 0.317
   * - slow_cold
     - 1.007, 1.996, 3.000, 4.003, 3.000, 1.996, 0.998, -0.000
     - 0.012
     - 0.024
     - 0.320
   * - slow_hot
     - 1.008, 1.993, 3.001, 4.003, 3.002, 1.994, 0.999, -0.000
     - 0.015
     - 0.024
     - 0.320
   * - fast_cold
     - 1.008, 1.997, 3.000, 4.000, 2.998, 1.999, 0.998, -0.001
     - 0.013
     - 0.027
     - 0.314
   * - fast_hot
     - 1.008, 1.997, 3.000, 4.000, 2.999, 1.998, 0.998, -0.000
     - 0.015
     - 0.027
     - 0.315

The hold factor is the hold capacitor's share of the read charge. On the
first drawing the taps at typical were 1.206, 1.982, 2.815, 3.889, 2.830,
2.057, 1.265 and -0.044, with -0.079 on a newer sample.

Channel benches on the extraction
---------------------------------

In the sign-off run of ``.ci/run`` the channel on this extraction gives
19.39 to 22.07 dB of conversion gain and 64.75 to 80.15 dB of alias rejection
over the corners (21.21 dB and 67.83 dB at typical). The compact drawing
before it, with 1.86 times the units' capacitance in wiring, gave 17.93 dB at
typical, and the first drawing 21.04 dB (``signoff sim signoff/rio_sinc.toml
channel --corner typical --samples 0`` on each).
