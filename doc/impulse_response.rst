Sinc² coefficients referred to dec
==================================

``make impulse`` runs the whole channel at the typical corner with eight
tones of -40 dBm spread from 101.7 to 735.6 MHz (``benches/impulse.sp``), and
``measure.impulse`` fits the I output against the samples that the cells took.
Each sample is referred to dec with the sign of the pair that fed its cell,
read off dec by correlation over all of that cell's windows. The fit has
eight taps and the output hold factor, over 43 output samples.

Result of a run at typical on the schematic bank, before the channel
configuration took the drawn bank's extraction (post script applied to the
run's record):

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

On the extracted bank
---------------------

The same bench on the extracted bank (``signoff sim signoff/rio_sinc.toml
impulse --corner typical``, with the history switches at 48 um and the
sampling network started at vcm) does not reproduce the plan. The fit over 12
taps, newest first and scaled to the largest, reads -0.47, -0.60, -0.86, -0.89,
-1.04, 0.00, -2.93, +1.40, -4.00, +1.88, -2.11, +0.89, with a hold factor of
0.333 and 0.28% of the output unexplained. The oldest seven have the planned
alternation but not the planned sizes, and the five newest, samples taken
after the read that forms the output, carry up to a quarter of the largest
tap. The cause is not found, and the item stands on ``signoff/pending``. On the
same extraction the bank bench reads 42.65 to 47.22 dB of alias rejection and
the channel 60.54 to 65.19 dB (sign-off run), and an earlier run of this bench
with the history switches at 24 um gave a fit of the same kind.
