Compact drawing of the sinc² bank
=================================

The group-bus drawing (see Run time of the drawn bank) read 42.65 to 47.22 dB
on the bank bench, because every group carried a bus across the whole 770 um
array whatever its unit count. Measured on that extraction at typical, a
one-unit group carried 42 to 64 fF to ground and 34 to 49 fF to nets with
samples, a four-unit group 80 to 92 fF and 48 to 66 fF, and the rejection
computed from these capacitances with ideal switches (``measure.wiring``) was
41.66 dB against 44.64 dB on the bench. The bank was redrawn as two blocks of
half units around a band with a bus for every unit (see the layout document).

Coupling onto newer samples
---------------------------

Cause. The first compact drawing (14 columns by 7 rows a block, each lane two
bus slots for a one-unit group, contacts at the minimum 0.11 um off the gate)
was DRC clean and matched the schematic, in 67,047 um². Its taps from a
single-sample drive were within 0.04 units of the plan, but the bank bench
read 49.91 dB at typical and the computed figure 48.01 dB. A sample taken
after a read still reached that read's output by 0.057 units. Along every
finger the drain and source Metal1 strips ran 0.25 um apart. A group coupled
to its sampling line by 1.3 to 6.0 fF and to the output by 0.7 to 3.1 fF,
and neighbouring lanes coupled 2 to 4 fF. A group holding its sample takes a
share of every newer sample on these lines. In the charge model of a bank
with wiring in proportion to its units, 0.9 fF a unit from each group to its
own sampling line alone gives 45 dB.

Fix. The contacts stand 0.45 um off the gate, so the strips are 0.93 um apart,
and every lane ends in a substrate tap under grounded Metal1 and Metal2. A
lane now takes at least four bus slots. The coupling to nets with samples is
3.3 to 4.3 fF on a one-unit group and 13.0 to 16.4 fF on a four-unit group,
the newer-sample weight 0.017, and the bank bench reads 54.02 to 60.03 dB over
the corners (computed 54.80 to 55.72 dB).

Cost. Every drop and bus runs 0.21 um from grounded lines, and the band is
144 um tall, so the wiring is 1.86 times the units' capacitance (1.69 times
in the first attempt). It is in proportion to the units, but it adds to every
cell: the channel at typical gives 17.93 dB against 21.04 dB on the
group-bus drawing.

Smaller slips found by the checks
---------------------------------

- TopMetal1 must stay 0.6 um from a MIM it does not cover (MIM.e), and a pad in
  the row gap stood 0.32 um from the MIM below. The rows are 8.4 um apart and
  the TopVia1 sits 0.15 um off the gap's middle.
- A pad whose edge fell 0.01 um off the top plate's edge left a TopMetal1
  neck of 1.63 um (TM1.a). The top plate spans every pad position of its
  column.
- Solid Metal3 and Metal5 wider than 30 um need slits (Slt.c). The Metal3
  sheet has holes at column boundaries and along the lane taps, where no drop
  runs, and the Metal5 sheet covers the blocks only.
- Metal3 islands of 0.3 um square were under the minimum area of 0.144 um²
  (M3.d); they are 0.4 um square.
- With Metal5 only over the blocks, the Metal3 sheet and the substrate taps
  lost their tie to vss, and LVS found the transistors' body apart from the
  port. A Metal4 strip past the buses' right end ties both sheets.
- Two ``signoff sim`` runs of one bench at once share an output folder and
  the second stops; corners run side by side need ``--out``.

A bus a group, with ballast
---------------------------

Cause. The compact drawing keeps the taps by giving every unit its own bus and
drops, each 0.21 um from grounded lines, so its wiring to ground is 1.86 times
the units' capacitance and every cell is about 2.9 times the 0.4 pF that the
sampler was sized for.

Fix. A third drawing, the one now in ``layout/sinc_core.tcl``, puts the
192 halves in one array of 12 columns by 16 rows, 8 rows above and 8 below
the centre line, ringed by dummies, with the switch lanes left of it and a
ballast field right of it. A group's halves form one cluster of rows in one
column above the line and its point mirror below, and the p and n sides of a
group stand in neighbouring columns. Each lane's node strip runs on as the
group's one Metal2 bus under the array, and each cluster has one Metal4 stub
down its column to the bus. The stubs take six slots a column between
grounded Metal4 lines, the buses have grounded Metal2 lines halfway between
them, and Metal3 lies only under the stubs, where a full sheet had nearly
doubled every bus. The lanes run reset, read and integrate from the array, so
that the node strip stops at the integrate device, and a lane's fixed wiring
fell from 13 to 8 fF.

With one bus a group the wiring no longer follows the unit count by itself.
Fitted over the 42 groups of the extraction before ballast, a group carries
12.4 fF, plus 7.9 fF a unit, 0.097 fF for every um of bus and 0.32 fF for
every um of stub, within 1.5 fF for 41 groups and 5.7 fF for the last. The
one-unit groups sit next to the centre line in the middle columns and take the
lanes nearest the line, where the worst of them carries 35.6 fF. Every other
group's bus runs on past its last column, under the array and then between
grounded lines 0.21 um off in the ballast field, until the group carries 35.6
fF a unit. The lengths were set from the extraction, to 0.01 fF. The drawing
is DRC clean, matches the schematic and holds 126 transistors. Its figures, on
the extraction (``signoff sim signoff/sinc_core.toml BENCH --corner NAME``,
the channel with ``signoff sim signoff/rio_sinc.toml channel --corner NAME
--samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Third drawing
     - Compact drawing
   * - wiring to ground over the units' capacitance, typical
     - 0.356
     - 1.86
   * - area (um²)
     - 69,042
     - 75,698
   * - wiring_rejection, typical, slow, fast (dB)
     - 55.00, 55.35, 54.58
     - 55.28, 55.72, 54.80
   * - bank_alias_rejection, typical, slow_cold, slow_hot, fast_cold, fast_hot (dB)
     - 56.28, 54.14, 55.97, 54.78, 56.96
     - 60.03, 54.88, 54.02, 57.38, 58.12
   * - bank_model_agreement, same corners (dB)
     - 0.42, 3.73, 1.97, 0.80, 1.37
     - slow_cold 0.84, slow_hot 1.75, others not run
   * - taps c0 to c7 at typical
     - 1.005, 1.997, 3.003, 4.002, 2.999, 1.998, 0.997, -0.001
     - 1.023, 2.009, 2.985, 3.967, 2.973, 2.009, 1.027, 0.007
   * - unit_centroid (um)
     - 2.1e-14
     - 4.0e-14
   * - channel gain_db, typical and slow_hot
     - 21.16, 19.42
     - 17.93, 16.58
   * - channel rejection_db, typical and slow_hot
     - 71.10, 90.02
     - 67.07, not run

The channel run at typical took 168.2 s of analysis and 21,063 time points.
The drawing's own planted fault drew the lower halves of columns 0 and 11
unmirrored. LVS passed with it, and unit_centroid read 50.05 um.

These figures were taken with the zero-delay sequencer RTL and the 4/8 um phase
drivers. At first the drawing was not kept, for this reason: bank_model_agreement
missed at slow_cold, where the bench
reads 54.14 dB and the model 57.87 dB. In a copy of the slow_cold run whose
extracted bank had every group node's wiring and coupling replaced by 0.356
times its units' capacitance to vss, rerun by hand, the bench read 55.5 dB and
the model 63.1 dB, and at typical 57.9 against 62.1 dB. With 1.86 times the
units the bench read 57.9 dB and the model 67.9 dB. The switches and their
timing therefore hold the bank near 55.5 dB at slow_cold for cells of this
size, and the model, which leaves out their resistance, charge injection and
delay, does not see that limit. The row holds only while a drawing's wiring
leaks about as much as its switches. Raising the wiring a unit of this drawing
by 0.15, 0.3 and 0.6 times the units, in a copy of its own slow_cold run, took
the model to 58.9, 59.9 and 61.7 dB and left the bench at 54.3 to 54.6 dB, so
no ballast setting meets the row either. Terminal lines 2.2 um apart cut the
sampling lines from about 100 to 52 fF to ground, but the bench then read
53.41 dB at slow_cold and 54.87 dB at typical and the agreement missed at
slow_hot too (2.40 dB), so the drawing keeps them 0.82 um apart.

The drawing was then adopted for its 3 dB of channel gain, and the model's
bank mode was made to follow each phase's switches by their measured on and
off delays, with the integrate switches' on-conductance in series with the
source (``doc/notes/model_switch_timing.rst``). With the routed sequencer's
delays and the 8/16 um phase drivers, the sign-off run of ``.ci/run`` reads
54.79 to 58.88 dB on the bank bench and a model difference of 0.25 to 1.83 dB
(slow_cold), within the row's 2 dB at every corner (``doc/layout.rst``).

Smaller slips found by the checks on the third drawing:

- A stub whose pad stood beside its bus was under the Metal4 minimum area
  (M4.d). Stubs are at least 0.8 um long.
- A pad's tab that met its plate with 0.1 um of overlap and stuck out past
  its side left corners 0.8 um apart, which KLayout reads as TopMetal1 width
  (TM1.a, 168 places). The tabs reach 1.7 um into the plate.
- Via3s tying the Metal3 strips to the grounded lines on both sides of a stub
  met those of the next slot (V3.b). Each strip is tied on its left side.
- A Metal3 strip under a short stub got no via and floated. signoff tied it
  down with a resistor, which ``measure.wiring`` refused. Each strip is tied
  1 um past both ends of its stub.
- Without a band, the pads of the first rows above and below the line share
  the central row gap. The plates stop 2.375 um short of every row gap, so
  that a pad keeps the TopMetal1 spacing from the plate across the gap, and
  the two pads of a column in the central gap take the outer slots.
