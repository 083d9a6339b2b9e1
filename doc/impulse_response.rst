Sinc² coefficients referred to dec
==================================

``make impulse`` runs the whole channel at the typical corner with eight
tones of -40 dBm spread from 101.7 to 735.6 MHz (``benches/impulse.sp``), and
``measure.impulse`` fits each read of the I path's sinc² bank. A read joins
group A of one bank and group B of the next onto the output, so the output
0.1 ns after the read ends is fitted against the output just before it and
the voltages of the seven groups it joins, with each bank's own weights and
offset. Each group's voltage is referred to dec with the sign of the pair that
fed its cell, read off dec by correlation over that cell's windows. What
reaches the held output from the four samples that the integrating bank takes
after the read is fitted on the output's change from the end of the read to
the next sampling instant.

Result of ``make impulse`` on the extracted bank, with the routed sequencer's
delays (``signoff sim signoff/rio_sinc.toml impulse --corner typical``, 147 s
of analysis for 300 ns):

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
   * - Plan
     - +1
     - -2
     - +3
     - -4
     - +3
     - -2
     - +1
   * - Fitted
     - +0.99
     - -2.03
     - +2.98
     - -4.01
     - +2.99
     - -2.01
     - +0.99

The coefficients are the mean over the three banks, scaled to 16 units in
all. c7, whose group holds no unit, has no group to fit. The banks differ by
at most 0.030 units on any tap, the largest weight of a sample taken after the
read is 0.025 units, the output hold factor is 0.347 and the fit leaves 0.050%
of the output unexplained. The output is sampled from 43.64 ns on, 150 ps
before an I+ window opens and at the end of a slot 3, after the routed
sequencer's reset release. The odd taps are negative, so the I- pair feeds its
node crossed and every unit is read straight, as design review finding R1
requires.

Weight on newer samples
-----------------------

The first fit regressed the output, sampled 150 ps before an I+ window opens,
on the output before it and the twelve newest samples that the cells took,
with one set of taps for every output. On the first drawing it put up to a
quarter of the largest tap on the four samples taken after the read (-0.47,
-0.60, -0.86 and -0.89, the largest -4.00) and left 0.28% of the output
unexplained.

The bank does not do this. Its taps from a single-sample drive (bench
``taps``, ``doc/layout.rst``) put at most 0.079 units on a newer sample on the
same drawing. The fault is the fit's. The eight tones reach the cells with
amplitudes spread over 26 dB, and the thirteen columns of that fit were
nearly dependent, the smallest singular value being 0.4% of the largest. One
set of taps for all outputs cannot describe a bank whose three banks differ a
little (0.05 units on a tap) and whose held output follows the integrating
bank's groups through their couplings after the read. The least-squares
solution put that unexplained part on the weakest combinations, which include
the newer samples. On the first run's record (the first drawing, with every group
node saved), the fit on the reads gives +1.22, -2.13, +2.80, -3.85, +2.72,
-2.12 and +1.16, a spread of 0.054, a newer-sample weight of 0.071 and a
residual of 0.069%, and the output's change after the read is 95% explained by
the four newer samples, the held output and a bank offset.

The first fit took each sample's value from dec itself before that. dec also
carries the drop of the LNTA current across the sampling pair and select,
which reached half of the sample in some windows. The groups' own voltages are
used now, and dec gives only the sign.
