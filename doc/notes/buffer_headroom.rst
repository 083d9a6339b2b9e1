Output buffer headroom
======================

The first output buffer took its current source gate from a 4 um PMOS diode
at 12.5 uA/um. A short channel run at typical printed ``buffer_margin_v`` of
-0.17 V: the current source was in triode.

Cause. The diode's overdrive set a saturation voltage of 0.33 V at typical,
while the follower, 40 um at 400 uA, put the output at 0.87 V, leaving 0.33 V
across the source. At slow_cold the source carried half its current.

Fix. The bias block's buffer reference diode is 32 um wide at the same 50 uA,
and each buffer mirrors it 4:1 to 200 uA into a 96 um follower that runs near
weak inversion. A DC check with the input 40 mV above vcm gave a margin of
0.24 V at typical and 0.12 V at slow_cold.
