Settling bench without a step
=============================

The first settling bench charged the I history capacitor to 0.2 V
differential and waited for the cells to share it. By the time the ring made
its first select, 5 ns after the start, the history voltage had fallen to
5 mV, and the measurement stopped on a window with no step to measure.

Cause. Before the first select, the history capacitor is switched onto nodes
0 and 1 in every I window, and through the sampling pairs onto dec, whose
voltage turns over each window. Each window takes a large share of its charge.

Fix. The bench now charges the cells of bank 0 instead, which integrate first
after reset and are not reset before their own windows, so every one of them
meets the history capacitor with a full step.

Lost initial charge at crossed corners
--------------------------------------

At the crossing slow_cold_low_rc the settle bench printed a residue of
14.3%. Its cells started at 2.2 mV instead of the 100 mV that the ``.ic``
lines set, because the operating point with those lines failed and ngspice
fell back to a start that ignored them. Every step was under 2 mV, and the
residue was a ratio of two small numbers.

Fix. ``measure.settle`` now refuses a window whose charge-sharing step is
under 20 mV, so such a run fails instead of printing a figure. The locked
slow_cold run of the sign-off started with steps of 44 to 62 mV and keeps its
0.185%.
