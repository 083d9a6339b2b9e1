LNTA noise figure
=================

The noise bench runs schematic ``.noise`` of the LNTA with its bias, the lumped
match and the sampler's linear equivalent as load, and refers the output noise
to the 50 ohm source EMF. The specification's limit is 5 dB at every corner.

Budget
------

The input pair is 352/1 um a side at 22 times the reference device's width,
which gives a gate capacitance near 2 pF and an input network Q near 4 with
the off-chip 56.7 nH gate inductors. A shorter pair would raise its fT, but
the gate inductor would then grow and its loss at Q 15 (10.3 ohm a side at
56.7 nH) grow with it. The pair's fT, from its gm and gate capacitance in the operating point, is
0.75 GHz at typical and 0.65 GHz at slow_hot (1.85 to 2.19 pF over the
corners), so the pair's own noise term, which goes as the square of Fc/fT,
is large.

The breakdown below comes from ``.noise`` at 433.92 MHz on the present design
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

RL costs about 0.06 dB of noise figure. The rppd resistors do make noise in
``.noise`` (RL, the gate bias resistors and the sampler equivalent each show
their own terms). The sampler equivalent's resistors stand for charge
sampling, which has no such noise, so they make the figure slightly
pessimistic (about 0.02 dB).

Results
-------

``signoff sim signoff/rio_sinc.toml noise`` at the five corners (schematic):

=========== ============ ===============
Corner      nf_db (band) NF at Fc (dB)
=========== ============ ===============
typical     4.28         4.23
slow_cold   3.64         3.61
slow_hot    5.49         5.43
fast_cold   3.47         3.39
fast_hot    5.36         5.18
=========== ============ ===============

The figure rises at the hot corners because every device and the inductor
loss are at 398 K against the 290 K of the noise-figure definition, and the
reference current, which the loads carry too, nearly doubles there to hold
gm. It misses the limit at slow_hot and fast_hot.

Attempts
--------

Attempt 1, not kept. An input pair 15% narrower, to raise its current
density, gave 5.44 dB at slow_hot against 5.17 dB in the first design.

Attempt 2, not kept. The reference was made to hold gm (see the note on the
gain spread), which raised gm at slow_hot from 6.8 to 8.0 mS. With the
sampler's linear equivalent as load and the wide loads needed for Ro, the
noise bench gave 4.29 dB at typical and 5.49 dB at slow_hot. This is the
present design.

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

Open
----

Temperature alone takes a design from its typical figure to about 0.8 dB
more at 125 C, so the limit at the hot corners needs about 3.8 dB at typical.
The remaining levers are a pair with a higher fT at the same input
capacitance (a shorter reference and pair, with the match re-centred), and
PMOS loads whose noise does not grow with the reference current at high
temperature (for example loads that share the input signal).
