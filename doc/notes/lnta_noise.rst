LNTA noise figure
=================

The noise bench runs schematic ``.noise`` of the LNTA with its bias, the lumped
match and the sampler's linear equivalent as load, and refers the output noise
to the 50 ohm source EMF. The specification's limit is 5 dB at every corner.

Design
------

The input pair is 504/0.7 um a side, 28 times the reference device's width at
its length of 0.7 um, so its gate area, and with it the gate capacitance near
2 pF and the input network Q near 4, is that of the earlier 352/1 um pair.
At the shorter length the same gate capacitance carries more gm, so the pair's
fT rises and its own noise term, which goes as the square of Fc/fT, falls. The
reference and every NMOS mirror on nref are at 0.7 um too, with the load and
CMFB tail mirrors widened in step with the pair so the loads still carry about
1.09 times the pair's current. The match was re-centred for the higher gm
(gate inductors 59.0 nH, degeneration inductors 1.6 nH, both at Q 15).

The length is the shortest that keeps the reference in one regime. At 0.5 um
the reference's gm R moved by 1.8 dB over the corners and the reference
current at fast_hot rose to 2.5 times its typical value (see attempt 9).

The breakdown of the earlier 1 um design came from ``.noise`` at 433.92 MHz
(schematic), as shares of the noise added to the source's own.

===================================== ========= ==========
Source                                typical   slow_hot
===================================== ========= ==========
input pair                            36%       38%
PMOS loads, fixed and CMFB-controlled 30%       32%
match losses and other elements       27%       24%
cascodes                              2.5%      2.6%
RL                                    2.2%      2.2%
gate bias resistors                   1.2%      0.9%
sampler equivalent Rsc                0.5%      0.5%
===================================== ========= ==========

The rppd resistors do make noise in ``.noise`` (RL, the gate bias resistors
and the sampler equivalent each show their own terms). The sampler
equivalent's resistors stand for charge sampling, which has no such noise, so
they make the figure slightly pessimistic (about 0.02 dB).

Results
-------

``signoff sim signoff/rio_sinc.toml noise`` at the five corners (schematic),
for the present design and for the 1 um design before it:

=========== ============ =============== ================
Corner      nf_db (band) NF at Fc (dB)   1 um pair, band
=========== ============ =============== ================
typical     3.53         3.50            4.28
slow_cold   3.10         3.04            3.64
slow_hot    4.51         4.47            5.49
fast_cold   2.81         2.77            3.47
fast_hot    4.24         4.12            5.36
=========== ============ =============== ================

The figure still rises by about 1 dB at the hot corners, because every device
and the inductor loss are at 398 K against the 290 K of the noise-figure
definition, and the reference current, which the loads carry too, nearly
doubles there to hold gm. It meets the specification's 5 dB at every corner,
and is above the plan's targets of 3 dB at typical and 4 dB at 125 C.

Attempts
--------

Attempt 1, not kept. An input pair 15% narrower, to raise its current
density, gave 5.44 dB at slow_hot against 5.17 dB in the first design.

Attempt 2, not kept. The reference was made to hold gm (see the note on the
gain spread), which raised gm at slow_hot from 6.8 to 8.0 mS. With the
sampler's linear equivalent as load and the wide loads needed for Ro, the
noise bench gave 4.29 dB at typical and 5.49 dB at slow_hot. This was the
1 um design that attempts 3 to 10 started from.

Attempt 3, not kept. Each PMOS load was given an rppd source resistor (350
ohm on the fixed loads, 580 ohm on the CMFB-controlled ones, with matching
resistors on their reference diodes). The noise figure did not move (4.29 dB
at typical, 5.52 dB at slow_hot), because a resistor small enough for the
headroom makes about as much noise current as the transistor it degenerates,
and the output CM fell 106 mV low at slow_hot and 175 mV high at fast_hot.

Attempt 4, not kept. The loads were drawn at a higher overdrive (128/4 um
fixed, 96/2 um CMFB-controlled) to lower their gm. The noise figure fell to
4.06 dB at typical, 5.28 dB at slow_hot and 5.05 dB at fast_hot, but at
slow_hot the loads ran out of headroom and the output CM fell to 0.32 V
(221 mV low), and the CMFB loop lost its gain at fast_hot.

Attempt 5, not kept. An intermediate size (192/3 um and 120/1.5 um) gave
4.19 dB at typical, 5.38 dB at slow_hot and 5.21 dB at fast_hot, with the
output CM 83 mV high at fast_hot and 40.8 degrees of CMFB phase margin at
fast_cold.

Attempt 6, not kept. An rppd bleed of 3.6 kohm from vdd to each input
drain, with the fixed loads cut to eight times the reference current, was
meant to take current and so noise out of the PMOS loads. The noise figure
rose to 4.31 dB at typical and 5.55 dB at slow_hot, because the bleed's own
noise enters at the cascode source and it takes part of the signal current.

Attempt 7, not kept. The match was re-centred for a lower real part (gate
inductor 58.1 nH, degeneration inductor 1.5 nH), which raises the gate's
voltage gain. The noise figure fell by 0.13 dB (4.16 dB at typical, 5.35 dB
at slow_hot, 5.25 dB at fast_hot) while S11 rose to -12.2 dB at typical and
-6.3 dB at fast_hot, over the specification's -7 dB.

Attempt 8, not kept. Only the fixed loads were drawn at a higher overdrive
(128/4 um), leaving the CMFB-controlled loads wide. The noise figure fell by
0.08 to 0.12 dB (4.17 dB at typical, 5.42 dB at slow_hot, 5.25 dB at
fast_hot), while Ro fell to 1.8 RL at fast_hot and the output CM sat 67 mV
low at slow_hot.

Attempt 9, not kept. The reference and the pair were shortened to 0.5 um at
the same gate area (pair 704/0.5 um, 44 times a 16/0.5 um mn_ref), with every
mirror on nref doubled in width. The noise figure fell to 3.32 dB at typical,
4.37 dB at slow_hot and 4.11 dB at fast_hot, but the reference current did not
halve as a square law predicts. The LNTA drew 1.93 mA at typical (1.20 mA
before), the pair's drains sat 5 to 26 mV below its saturation voltage, the
output CM was 98 mV high at fast_hot and Ro fell to 1.7 RL at the hot corners.
With mn_ref at 20/0.5 um, the vpc and start-up sense devices back at the
reference current and the vcasn shift lengthened from 15 to 25 um of rppd, the
pair was saturated and the figures were (``signoff sim``, schematic):

=========== ====== ========== ======== ======== ========== ==========
Corner      nf_db  CM error   gm R     Ro / RL  PM (deg)   vbp (uA)
                   (mV)       (ref)
=========== ====== ========== ======== ======== ========== ==========
typical     3.54   +26        1.094    5.3      56.4       43.7
slow_cold   3.23   +3         1.031    6.1      58.0       25.4
slow_hot    4.39   +5         1.140    3.0      67.7       60.5
fast_cold   2.77   +33        1.083    6.9      49.7       38.1
fast_hot    3.80   +48        1.268    2.8      59.9       107.0
=========== ====== ========== ======== ======== ========== ==========

The reference's gm R moved by 1.8 dB against its budget of 1 dB, and the
buffer reference current spread by a factor of 4.2, so at fast_hot it stayed
above the start-up bench's 100 uA ceiling and start_us read 8 us (the record
length). With the old match S11 was -9.37 dB at typical and -7.52 dB at
slow_cold, which misses the typical limit of -10 dB.

Attempt 10, not kept. Attempt 9 with the match re-centred for its higher gm
(gate inductors 59.0 nH, degeneration inductors 1.6 nH, Q 15). S11 was
-12.02 dB at typical and -8.41 dB at fast_hot (worst), and the noise figure
3.38 dB at typical, 3.08 dB at slow_cold, 4.20 dB at slow_hot, 2.65 dB at
fast_cold and 3.70 dB at fast_hot. The bias was that of attempt 9, so the
start-up failure at fast_hot and the 1.8 dB spread of gm R remained (the
start-up and terms benches were not rerun).

Attempt 11, kept. The reference and the pair at 0.7 um, at the same gate area
(pair 504/0.7 um, 28 times an 18/0.7 um mn_ref), with the match of attempt 10.
The load and CMFB tail mirrors were widened by 28/22 so the loads hold their
ratio to the pair (mn_bl 43 um, mn_cm_tail 69 um), and the vbp mirror was set
to 1.9 times the reference current (34 um), which puts the buffer reference at
43 uA at typical and 88 uA at fast_hot. A first sizing with the vbp mirror at
46 um and the vcasn shift at 25 um failed start-up at fast_hot (122 uA) and put
the cascodes out of saturation at slow_hot (0.18 V across, 0.25 V needed), so
Ro fell to 2.0 RL. A 20 um shift fixed the second. The figures of the final
sizing come from the noise, match, lnta_terms, stability and startup benches
(``signoff sim``, schematic):

=========== ====== ======== ========== ======== ======== ========== ========= ==========
Corner      nf_db  S11 (dB) CM error   gm R     Ro / RL  PM (deg)   start-up  predicted
                            (mV)       (ref)                        (ns)      gain (dB)
=========== ====== ======== ========== ======== ======== ========== ========= ==========
typical     3.53   -14.95   +2         1.158    5.9      57.4       13.0      27.91
slow_cold   3.10   -10.43   -21        1.149    6.3      61.0       11.7      27.31
slow_hot    4.51   -14.54   -15        1.154    3.4      67.1       8.1       26.78
fast_cold   2.81   -12.53   +10        1.173    7.4      51.4       11.5      28.57
fast_hot    4.24   -7.87    +25        1.224    3.8      57.6       28.9      28.16
=========== ====== ======== ========== ======== ======== ========== ========= ==========

Every short-bench row holds. The reference's gm R moves by 0.55 dB, and the
predicted gain by 1.79 dB (1.93 dB before). The pair's gm rises from 9.2 to
11.9 mS at typical (10.7 to 14.6 mS over the corners), above the plan's 9 mS,
and the LNTA draws 1.27 mA at typical (1.52 mW). Ro a side falls from 4.3 to
3.4 RL at slow_hot and from 4.8 to 3.8 RL at fast_hot, because the 0.7 um pair
has a lower output resistance under its cascode.

Attempt 11 is the present design. Channel runs of it are in the note on the
gain spread.

Open
----

The plan's targets of 3 dB at typical and 4 dB at 125 C are still missed by
0.5 dB. The remaining lever is PMOS loads whose noise does not grow with the
reference current at high temperature (for example a complementary PMOS pair
that shares the input signal and reuses the current).
