CMFB loop against the sampler's common-mode load
================================================

Failure. The stability bench loaded the LNTA with the sampler's in-band
equivalent (``benches/sampler_lti.inc``) and read 51.4 to 67.1 deg of CMFB
phase margin. With the sampler netlist itself as the load, held in its I+
window with a 0.4 pF cell on each sampling node (``benches/sampler_held.inc``),
the same bench on the same circuit read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Crossover (MHz)
   * - typical
     - 41.7
     - 59.1
   * - slow_cold
     - 42.2
     - 55.6
   * - slow_hot
     - 53.4
     - 47.6
   * - fast_cold
     - 36.4
     - 68.9
   * - fast_hot
     - 46.6
     - 63.0

A 5 mV step in series with the loop at cm_sense was run at fast_cold on the
front end with the held sampler (schematic transient) and in the whole channel
(extracted sinc_core, RTL sequencer with the routed delays, no RF). The LNTA's
side of the cut overshot its final value by 27.8% on the front end. In the
channel, with a run without the step subtracted and 1 ns means taken against
the LO ripple, it overshot by 21.5% and then fell about 5% below, so the
switching sampler loads the loop much as the held one does. The subtraction
leaves a scatter of about 4% of the step. The loop was stable, and the gain
rows held.

Cause. The equivalent puts 1.3 kohm of rppd from each dec node to vcm, which
stands for charge sampling of the differential signal. To the common mode the
sampler is Cdec in series with the switches, the sampling node and its cell,
because the history capacitor floats between the sides, and it has no such
resistive path. At fast_cold the loop has 29 dB of gain at low frequency and
its dominant pole at the outputs. Its second pole is at cm_ctrl, where the
CMFB amplifier's diode drives the gates of the trim loads, and that node alone
cost about 75 deg at the crossover. The 0.3 pF across the sense divider's lower
leg had been sized against the equivalent's damping.

Attempts not kept. Resizing the 0.3 pF between 0.07 and 2.4 pF gave 29.9 to
36.4 deg at fast_cold, the most at its present size. A capacitor of 0.6 to 9.6 pF from RL's centre tap to ground,
which loads only the common mode, gave 24 to 31 deg there, because above the
zero that RL/2 makes with it the outputs see a resistive load and the loop
gain stays flat into the cm_ctrl pole.

Fix. A 0.94 pF MIM capacitor (25 by 25 um) from RL's centre tap to cm_ctrl.
It is a Miller capacitor around the trim loads, which have a common-mode gain
of about 40 from cm_ctrl to the outputs, so cm_ctrl becomes the dominant pole
and the outputs' pole moves up. RL/2 in series with it keeps its zero in the
left half plane. The centre tap carries the common mode alone, so the
differential path does not see the capacitor. At fast_cold 0.6 pF gave
58.8 deg and 1.35 pF 70.0 deg. 0.94 pF keeps at least 60 deg at every corner
under the held sampler:

.. list-table::
   :header-rows: 1

   * - Corner
     - Held sampler (deg)
     - Crossover (MHz)
     - In-band equivalent (deg)
     - No load (deg)
   * - typical
     - 70.8
     - 26.1
     - 69.9
     - 74.8
   * - slow_cold
     - 74.3
     - 22.4
     - 
     - 
   * - slow_hot
     - 78.3
     - 19.2
     - 77.4
     - 81.2
   * - fast_cold
     - 65.1
     - 33.4
     - 64.2
     - 69.8
   * - fast_hot
     - 69.2
     - 30.5
     - 
     - 

The last two columns come from scratch copies of the bench with the old load
and with none, at three corners. The step at fast_cold now overshoots by 2.4%
on the front end and by about 9% in the channel, measured as before. The noise
figure, S11, IIP3, start-up and output common mode read as before at every
corner (``signoff sim`` of each bench). The channel's gain at fast_cold stayed
at 22.07 dB, and its alias rejection rose from 65.46 to 80.15 dB (``signoff
sim`` of the channel bench before and after).
