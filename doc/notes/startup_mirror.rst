Start-up bench out of step with the bias
========================================

The first whole sign-off run printed a start-up time of 8 us, the length of
the record, at every corner, which the bench reports when the reference never
reaches its working current.

Cause. The bench copies the reference current through a PMOS mirror on vbp,
drawn as the 4 um diode that vbp had at first. When the diode was widened to
32 um for the output buffers' headroom, the copy fell to 7.9 uA, below the
bench's 20 uA floor for a working reference, although the reference itself
started as before.

Fix. The bench's mirror is 32 um, the same as the diode, so it copies the
50 uA reference again. The start-up time at typical is 0.95 us.
