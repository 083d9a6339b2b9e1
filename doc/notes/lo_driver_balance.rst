Quadrature moved by the slot latch's load
=========================================

The first channel run with the slot latch (schematic, typical, new run
settings) gave an I/Q gain error of 0.072 dB, 38.4 dB of wanted sideband over
image and an I/Q phase of 88.70 degrees, against 0.019 dB, 51.0 dB and 89.70
degrees for the earlier sampler with the same settings.

Cause. The clk2 gate and the latch both hang on the first inverters of the
LO drivers. With the latch, the I+ and I- drivers carried two gate loads
each and the Q drivers none, so the I switches opened and closed a few
picoseconds later than the Q switches. The earlier gates (clk2 on I+ and I-,
the old marker on I+ and Q+) were unbalanced too, by half as much.

Fix. The Q drivers carry the same two gates as dummies, a NAND and a NAND
latch on qp_b and qn_b with their outputs unused, so every driver's first
stage sees two gate loads. The channel run then gave, at typical and
slow_cold:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Rejection (dB)
     - I/Q gain error (dB)
     - Sideband (dB)
     - I/Q phase (degrees)
   * - typical
     - 24.484
     - 63.38
     - 0.009
     - 43.03
     - 90.81
   * - slow_cold
     - 23.255
     - 54.60
     - 0.018
     - 46.19
     - 90.55

Across the three samplers the I/Q phase follows the load difference between
the I and Q drivers, about 0.5 degree for each gate load, and with equal
loads 0.8 degree of quadrature error remains from elsewhere in the channel.
Its cause was not looked into. The sideband row (20 dB) keeps a wide margin.
