Sinc² coefficients referred to dec
==================================

``make impulse`` runs the whole channel at the typical corner with eight
tones of -40 dBm spread from 101.7 to 735.6 MHz (``benches/impulse.sp``), and
``measure.impulse`` fits the I output against the samples that the cells took.
Each sample is referred to dec with the sign of the pair that fed its cell,
read off dec by correlation over all of that cell's windows. The fit has
eight taps and the output hold factor, over 43 output samples.

Result of the schematic run at typical (post script applied to the run's
record, ``build/signoff/rio_sinc.sim.impulse/spec/impulse/typical``):

.. list-table::
   :header-rows: 1

   * - Tap
     - c0
     - c1
     - c2
     - c3
     - c4
     - c5
     - c6
     - c7
   * - Plan
     - +1
     - -2
     - +3
     - -4
     - +3
     - -2
     - +1
     - 0
   * - Fitted
     - +1.05
     - -1.97
     - +2.96
     - -3.94
     - +2.94
     - -2.10
     - +0.92
     - -0.11

The coefficients are scaled to 16 units in all. The output hold factor is
0.36 against 1/3 for a 0.8 pF hold capacitor and 1.6 pF of units, and the
fit leaves 0.07% of the output unexplained. The odd taps are negative, so the
I- pair feeds its node crossed and every unit is read straight, as design
review finding R1 requires.

A first version of the fit took each sample's value from dec itself. dec also
carries the drop of the LNTA current across the sampling pair and select,
which reached half of the sample in some windows, and the fitted taps were
wrong. The cells' own voltages are used now, and dec gives only the sign.
