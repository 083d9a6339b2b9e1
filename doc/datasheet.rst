rio-sinc datasheet
==================

rio-sinc is one I/Q channel of a 433.92 MHz charge-domain sampling receiver in
IHP SG13G2. The LNTA's output current is integrated for one LO quarter at a
time onto rotating history capacitors and 0.4 pF cells, and a passive sinc²
charge-division FIR decimates each path by 4 to 216.96 MS/s. It runs from one
1.2 V supply (1.08 to 1.32 V) over -40 to 125 C with no trim.

Every figure below is from the schematic (no layout is extracted yet) and names
the run that made it. Figures per corner come from the sign-off run of
``.ci/run``; its tables are written to ``build/signoff/rio_sinc/spec/``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - rf_p, rf_n
     - input
     - LNTA gates, from the off-chip match
   * - deg_p, deg_n
     - inout
     - LNTA sources, to the off-chip degeneration inductors
   * - lo_ip, lo_qp, lo_in, lo_qn
     - input
     - 25% LO phases at Fc, in this order, rail to rail
   * - clk2, lo_half
     - output
     - sequencer clock (high in the I windows) and slot marker (set at the start of I+, cleared at the start of I-)
   * - seq_i0 to seq_i20, seq_q0 to seq_q20
     - input
     - the sequencer's phases, active high
   * - out_ip, out_in, out_qp, out_qn
     - output
     - buffered filter outputs, common mode 0.72 to 0.84 V, for 0.3 pF loads

The sequencer (``rtl/sequencer.sv``) takes clk2, lo_half and rst_n and drives
the 42 phases. Its bit map is:

.. list-table::
   :header-rows: 1

   * - Bits
     - Phase
   * - 4b + k (0 to 11)
     - integrate select of bank b, cell k; set one slot ahead, cleared by the edge that closes its window
   * - 12 + b
     - read group A of bank b
   * - 15 + b
     - read group B of bank b
   * - 18 + b
     - reset bank b to vcm

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``lnta``
     - NMOS pair (504/0.7 um per side) with cascodes, PMOS loads at 2 um and 1 um, a centre-tapped rppd load
       RL of 2.9 kohm between the outputs, CMFB sense at the centre tap through a 10 and 30 kohm divider
   * - ``bias``
     - cascoded beta-multiplier constant-gm reference on two units of RL's rppd, with its degenerated device's
       bulk on its source, start-up on both mirror gates, cascoded mirrors, vcm = vdd/4, the CMFB amplifier
   * - ``sampler``
     - four LO drivers, 2 pF coupling capacitors, 24 um sampling pairs, the two rotated 1.2 pF history capacitors
       behind them, the clk2 gate and the lo_half latch (set by lo_ip, cleared by lo_in), with a twin of the latch's
       gates on the Q drivers so that all four LO drivers carry the same load
   * - ``sinc_core``
     - three banks of four cells of four 100 fF units a side, integrate, read and reset switches sized per unit,
       0.8 pF output hold capacitors
   * - ``sinc_drivers``
     - 21 two-stage inverter drivers
   * - ``out_buffer``
     - PMOS source follower in its own n-well, 200 uA

Performance
-----------

Figures from the schematic, sign-off run of ``.ci/run``, one run for each
bench and corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Conversion gain (dB)
     - channel
     - 24.50
     - 23.21
     - 17.68
     - 26.16
     - 20.26
   * - Alias rejection (dB)
     - channel
     - 63.69
     - 55.19
     - 59.22
     - 62.39
     - 71.98
   * - I/Q gain difference (dB)
     - channel
     - 0.005
     - 0.071
     - 0.143
     - 0.061
     - 0.049
   * - Wanted sideband over image (dB)
     - channel
     - 47.8
     - 40.6
     - 39.9
     - 46.7
     - 50.2
   * - Buffer current-source margin (V)
     - channel
     - 0.241
     - 0.172
     - 0.155
     - 0.374
     - 0.358
   * - LNTA noise figure with the match (dB)
     - noise
     - 3.82
     - 3.53
     - 5.17
     - 2.99
     - 4.76
   * - Worst S11, 425 to 443 MHz (dB)
     - match
     - -17.05
     - -8.50
     - -11.07
     - -10.93
     - -9.84
   * - CMFB phase margin (deg)
     - stability
     - 73.6
     - 74.3
     - 115.2
     - 64.6
     - 99.6
   * - Charge-sharing residue (%)
     - settle
     -
     - 0.67
     -
     -
     -
   * - Supply power (mW)
     - power
     - 6.13
     -
     -
     -
     -
   * - LNTA IIP3 (dBm)
     - iip3
     - -15.3
     -
     -
     -
     -

Four mismatch samples of the channel at typical gave 24.26 to 24.53 dB of
gain and 63.0 to 64.7 dB of alias rejection. The gain spread over the corners
is 8.47 dB against the specification's 4 dB, and the noise figure misses 5 dB
at slow_hot; both stand on ``signoff/pending``. The bias reaches its working current
0.94 to 0.96 us after the start of a 1 us supply ramp at the five corners
(startup bench, same run).

The output spectrum of the channel run at typical (schematic, two tones of
-40 dBm, 64 output samples) is ``doc/channel_spectrum.png``: the in-channel
tone in bin 1 at 3.39 MHz, the alias tone in bin 2, and the LNTA's
third-order product of the two tones folded into bin 3.

.. image:: channel_spectrum.png

Estimates
---------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is the LNTA's with the match, from ``.noise``.
The receiver noise figure adds the sampling capacitors' kT/C and is not
computed yet. The input level at 1 dB compression is not measured yet.
