Bias start-up from the stuck state
==================================

The start-up bench holds the reference in its zero-current state in the
operating point (mn_ref's gate and vcasn at 0 V, the PMOS mirror gates and the
cascode gate vpc at the supply), then releases it with the supply already up.
It judges the copy of the reference current through a vbp mirror against a
fixed window of 25 to 100 uA, and prints the start-up node's final level.

Failure. With the cascoded PMOS mirror of the present bias, the first run of
this bench (schematic, five corners) started at four corners in 0.06 to
1.14 us, and at slow_cold never left the stuck state (8 us, the record
length, with the copy at 0.8 nA and the start-up node at 1.08 V).

Cause. The kick device pulls the mirror gate nmir low, but vpc comes from a
diode whose pull-down is mirrored from the reference itself. In the stuck
state vpc rests a threshold below the supply, the PMOS cascodes stay off and
the kick current has no path into the reference. At the other corners
subthreshold leakage started the loop.

Fix. A second kick device on the same start-up node pulls vpc low. The bench
then gives 8 to 29 ns at every corner, with the copy between 28.5 uA
(slow_cold) and 86.3 uA (fast_hot) and the start-up node between 6 and 16 mV.
With both kick devices removed, a scratch copy stays stuck at typical and
slow_cold (8 us) and starts by leakage only at fast_hot, so the bench catches
a missing start-up circuit.
