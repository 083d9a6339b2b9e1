Gain spread over the corners
============================

The sign-off run gave a conversion gain of 26.16 dB at fast_cold and 17.68 dB
at slow_hot, a spread of 8.47 dB against the specification's 4 dB.

Cause. An operating-point run of the LNTA with its match and bias (schematic,
all five corners) shows the differential output resistance falling from 6.7
kohm at typical and 9.7 kohm at slow_cold to 1.6 kohm at slow_hot and 1.4 kohm
at fast_hot. At slow_hot the output common mode drops to 0.42 V while the
cascode source sits at 0.28 V, so the cascodes leave saturation; at fast_hot
the cascode gate bias rises to 0.96 V and lifts their sources to 0.40 V. The
CMFB loop gain of about 5 cannot hold the common mode. The reference's gm
also moves from 0.29 mS (slow_hot) to 0.47 mS (fast_cold), which the LNTA
input pair copies.

Attempt 1, not kept. The CMFB amplifier's diode load on cm_ctrl was made a
mirror of its other side, with 5 pF of cap_cmim from cm_ctrl to vdd as the
dominant pole. The output common mode at slow_hot rose from 0.42 to 0.53 V
and the output resistance to 3.2 kohm (1.9 kohm at fast_hot), but the
stability bench gave 7 to 27 degrees of phase margin at the corners, so the
change was not applied.

Attempt 2, not kept yet. The cascode gate bias was rebuilt as a diode at the
cascodes' density and length (2/0.5 um) over about 8 kohm of rppd, so that
the input pair's drains sit near 0.2 V at every corner instead of rising to
0.4 V when hot. The operating-point run gave a differential output
resistance of 4.8 kohm at slow_hot and 4.2 kohm at fast_hot. Channel runs of
a copy of the project (``signoff sim ... channel --corner slow_hot,fast_cold``,
schematic) gave 20.72 dB at slow_hot, 3.0 dB more than before, and 25.95 dB
at fast_cold, a spread of 5.2 dB between those two corners. The stability
bench gave 65.8 to 90.5 degrees and S11 -8.13 dB at worst, but the noise
figure at slow_hot rose from 5.17 to 5.33 dB. The change was not applied,
because typical, slow_cold and fast_hot were not run with it.

Open. The cascode gate bias must track the input pair's drain need instead of
rising at the hot corners, and the CMFB needs more loop gain with its second
pole at the LNTA output accounted for.
