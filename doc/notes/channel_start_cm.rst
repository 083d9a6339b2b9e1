Common mode at the start of the channel run
===========================================

The cells, the sampling lines, dec, the history capacitors and the filter
outputs are reached only through switches and coupling capacitors, so the
operating point puts them near 0 V. The first resets then charge about 25 pF
of cells from vcm, whose divider (15 kohm Thevenin, about 20 pF of
decoupling) cannot restore it within the run.

Cause. In a channel run at typical on the extracted bank the filter outputs'
common mode rose from 0.10 V at 50 ns to 0.17 V at 300 ns. A second run held
dec, the sampling lines, the history capacitors and the outputs at vcm in the
operating point but not the cells. vcm then fell from 0.268 V to 0.188 V in
the first 20 ns as the cells were reset, and recovered only to 0.219 V by
320 ns, and the outputs' common mode rose with it through the whole record.
The differential figures had settled, but ``buffer_margin_v`` was read at a
common mode below the steady one and came out too high. The same held in every
earlier channel run, on the schematic bank too, whose operating point left
these nodes at other voltages near 0 V.

Fix. ``benches/start_at_vcm.inc`` (written by ``benches/start_at_vcm.py``)
holds every such node at the bias block's vcm through an ideal switch during
the operating point and opens the switches at 1 ns. The channel, power and
impulse decks include it. The settle deck includes a copy without bank 0 of the
I path, whose cells it charges itself. With it, vcm stays at 0.300 V and the
filter outputs' common mode within 3 mV of 0.287 V from 20 ns to the end of the
record at typical (0.270 V and 0.257 V at slow_cold). On the same circuit
(typical, the buffers before their last change) the gain moved from 20.945 to
20.956 dB, the rejection from 59.5 to 62.4 dB (inside the run's numerical
scatter of about 3 dB), and ``buffer_margin_v`` fell from 0.380 V to 0.258 V.
At slow_cold it read 0.125 V.
