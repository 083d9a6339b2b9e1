Gain spread over the corners
============================

The first sign-off run gave a conversion gain of 26.16 dB at fast_cold and
17.68 dB at slow_hot, a spread of 8.47 dB against the specification's 4 dB.

Cause
-----

An operating-point run of the LNTA with its match and bias (schematic, all
five corners) showed the differential output resistance falling from 6.7 kohm
at typical and 9.7 kohm at slow_cold to 1.6 kohm at slow_hot and 1.4 kohm at
fast_hot. At slow_hot the output common mode dropped to 0.42 V and the
cascodes left saturation. The only resistive load was the 40 kohm sense
string, so the gain went as gm (Ro || Rsc) and followed both Ro and
1 / (R Ccell). The reference's gm also moved from 0.29 mS (slow_hot) to
0.47 mS (fast_cold), which the input pair copied.

Design
------

The LNTA now carries its own differential load RL, a centre-tapped rppd
resistor of two units (w = 2 um, l = 11 um, 1.46 kohm each at typical) between
the outputs. The reference resistor of the bias is two of the same units, so
gm RL is a ratio of two rppd values and the resistor corner, its end
resistance and its temperature coefficient cancel. RL is 2.9 kohm at typical,
near twice the sampler's Rsc of 1.3 kohm a side.

The reference is a beta multiplier with a width ratio of four. Its degenerated
device has its bulk on its source, and every NMOS mirror drain of the bias
(the reference pair, the vgn diode, the load and buffer references) sits under
a cascode on vcasn, at the same 0.2 V as the LNTA input pair's drains. The
PMOS mirror is cascoded too, so both sides of the multiplier see the same
drain voltages. The vcasn diode stands on a rppd shift, so the input pair's
drain follows its own saturation voltage over temperature.

The centre tap feeds the CMFB through a 10 kohm and 30 kohm divider to vdd,
which puts the sense point a quarter of the way from the output CM to vdd and
keeps the NMOS CMFB pair's tail saturated at 1.08 V. A 0.3 pF capacitor across
the lower leg cancels the pole of the pair's gate capacitance. The reference
side is 5/8 of vdd, so the output CM settles at vdd/2. The fixed PMOS loads
carry 15 times the reference current and the CMFB-controlled loads nine times
at balance, with a mirror ratio of six.

Terms of the spread
-------------------

The block bench ``lnta_terms`` (schematic, LNTA with its bias, the lumped
match and the sampler's linear equivalent) prints the terms of the spread
budget at each corner.

============ ========= ======== ======= ======== ========= ======== ============
Corner       gate gain gm in    gm RL   Ro / RL  CM error  gm R     predicted
             (dB)      (mS)                      (mV)      (ref)    gain (dB)
============ ========= ======== ======= ======== ========= ======== ============
typical      9.57      9.21     26.8    6.6      +22       1.108    25.29
slow_cold    9.84      8.75     27.7    6.8      +3        1.107    25.03
slow_hot     9.75      7.97     25.9    4.3      +17       1.081    24.08
fast_cold    8.99      10.70    27.9    8.1      +25       1.133    26.01
fast_hot     8.34      10.47    28.0    4.8      +44       1.119    25.10
============ ========= ======== ======= ======== ========= ======== ============

The reference's gm R moves by 0.41 dB over the corners against a budget of
1 dB, and gm RL by 0.68 dB. The predicted gain is the gate gain plus
gm Rsc / (1 + Rsc (2/RL + 1/Ro)), with Rsc taken from the corner's own cell
capacitance. It is a budget figure, not the channel's gain, and spreads by
1.93 dB. Ro a side stays above 5 RL except at the hot corners (4.3 RL at
slow_hot and 4.8 RL at fast_hot), where the reference current, and with it
the loads' current, nearly doubles.

Channel runs
------------

Whole-channel transient runs (``signoff sim signoff/rio_sinc.toml channel``,
schematic, no mismatch samples) of the present design:

=========== ============ ================ ================
Corner      gain_db      rejection_db     buffer_margin_v
=========== ============ ================ ================
typical     20.22        62.65            0.30
slow_cold   19.91        54.91            0.20
slow_hot    18.65        58.91            0.16
fast_cold   21.14        63.36            0.45
fast_hot    19.98        70.76            0.39
=========== ============ ================ ================

The spread is 2.49 dB (fast_cold against slow_hot) against the limit of 4 dB,
and the lowest gain is 18.65 dB against 14 dB. The terms bench predicted
1.93 dB. Each run took about 21 minutes of CPU.

Attempts
--------

Attempt 1, not kept. The CMFB amplifier's diode load on cm_ctrl was made a
mirror of its other side, with 5 pF of cap_cmim from cm_ctrl to vdd as the
dominant pole. The output common mode at slow_hot rose from 0.42 to 0.53 V
and the output resistance to 3.2 kohm (1.9 kohm at fast_hot), but the
stability bench gave 7 to 27 degrees of phase margin at the corners.

Attempt 2, not kept. The cascode gate bias was rebuilt as a diode at the
cascodes' density over about 8 kohm of rppd. The differential output
resistance rose to 4.8 kohm at slow_hot and 4.2 kohm at fast_hot, and channel
runs gave 20.72 dB at slow_hot and 25.95 dB at fast_cold, a spread of 5.2 dB
between those two corners. The noise figure at slow_hot rose from 5.17 to
5.33 dB. It was kept as the vcasn bias of the present design.

Attempt 3, not kept. RL and the centre-tapped sense were added with the
original reference (ratio four, bulk on the substrate, uncascoded 4 um PMOS
mirror). The terms bench gave the reference's gm R from 0.88 (slow_hot) to
1.11 (fast_cold), 2.0 dB, because the wide device sat in triode at slow_hot
under a 0.86 V PMOS gate drive.

Attempt 4, not kept. A width ratio of two, which moves gm R by at most 1.5 dB
between weak and strong inversion, gave gm R from 0.64 to 0.83, 2.2 dB. The
smaller voltage across the reference resistor made the drain-induced
threshold shift between the unequal drains of the pair dominate.

Attempt 5, kept. Ratio four again with a cascoded 16 um PMOS mirror gave
1.15 to 1.36 (1.5 dB). Cascoding every NMOS mirror drain on vcasn brought it
to 1.07 to 1.13 (0.49 dB). The CMFB pair was widened to 24 um and the sense
divider given a gain of 3/4, which held the output CM within 49 mV at every
corner. The loads were widened (256/2 um and 192/1 um) so Ro a side reached
4.3 RL at the hot corners. The CMFB phase margin was then 23 to 38 degrees.
The lower sense divider and its 0.3 pF capacitor raised it to 49.8 to 63.4
degrees, with the CMFB tail 0.12 V or more above saturation at every
corner.

Shorter input pair
------------------

The input pair and the reference were later shortened to 0.7 um at the same
gate area for the noise figure (see the note on the LNTA noise figure). The
pair's gm rose by 2.2 dB at typical and 2.6 dB at slow_hot, and the predicted gain spread fell from 1.93 to
1.79 dB. Whole-channel runs of that design at the two extreme corners
(``signoff sim signoff/rio_sinc.toml channel``, schematic, about 25 minutes of
CPU each):

=========== ============ ================ ================
Corner      gain_db      rejection_db     buffer_margin_v
=========== ============ ================ ================
slow_hot    20.56        58.61            0.16
fast_cold   23.31        62.94            0.45
=========== ============ ================ ================

The spread between these corners is 2.75 dB against the limit of 4 dB, and the
lowest gain is 20.56 dB. Typical, slow_cold and fast_hot were not rerun. In
both runs the bench's four mismatch samples ended on SIGTERM (ngspice exit code
-15) a few seconds after they started and gave no value, so
alias_rejection_mismatch was not measured here. model_agreement needs the
model's own run, which was not made.
