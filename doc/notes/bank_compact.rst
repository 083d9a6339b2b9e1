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
