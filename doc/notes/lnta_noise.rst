LNTA noise figure at slow_hot
=============================

The noise bench (schematic ``.noise`` with the match) gives 3.82 dB at
typical and 5.17 dB at slow_hot, over the specification's 5 dB.

Cause. At slow_hot the input pair's gm falls to 6.8 mS, against 8.9 mS at
typical, and the induced gate noise of the pair (about 40% of the total) and
the loss of the Q 15 gate inductor (about 30%) dominate.

Attempt 1. An input pair 15% narrower, to raise its current density, gave
5.44 dB at slow_hot and was reverted.

Open. The next attempts are a reference that holds gm flatter over the
corners (its gm moves from 0.29 to 0.47 mS) and a re-centring of the input
capacitance against the S11 margin at the corners.
