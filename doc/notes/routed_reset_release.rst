Benches timed to the old reset release
======================================

The routed sequencer releases its reset through a synchroniser for each clk2
edge and holds the load decision off until lo_half has been sampled once, so
ring slot 0 now falls two clk2 periods later than with the first RTL (clk2
period 10 after a reset released at 5.3 ns, against 8). Three benches had
been timed to the old release.

- Settle bench. Its 12 ns record held only two of bank 0's four windows at
  typical and at the fast corners (``make skew`` found ``windows=2`` there
  and failed), while slow_cold, where the settling row is judged, still held
  four. Fix: the record runs 16 ns, and every corner finds four windows
  (``make skew``, ``doc/notes/slot_marker.rst``).
- Taps bench. ``measure.taps`` refused the run (ph0 first turned on in clk2
  period 9, not 7), and with the ring start moved the taps still spread by
  0.15 units over the banks, because each sample was held for 288 ps past its
  window's close while the routed select clears 0.27 to 0.77 ns after the
  edge plus the driver's delay, so the cell followed the node back to zero.
  Fix: ring slot 0 in period 10, each sample held until 300 ps after its
  select's routed clearing delay (a deck parameter from
  ``benches/sequencer_delays.inc``), and ``measure.taps`` reads the hold from
  the drive and requires it to be the same for every sample. The taps are
  within 0.01 units of the plan at every corner.
- Impulse fit. With the first output instant at 41.33 ns the instants fell at
  the end of a slot 1, where the integrating bank's groups have not yet
  changed, and the fit of the newer samples could not determine its weights.
  Fix: the first instant is 43.64 ns, one LO period later, at the end of a
  slot 3 (``doc/impulse_response.rst``).
