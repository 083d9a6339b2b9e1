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
     - sequencer clock (high in the I windows) and slot marker (high in I+ and Q+)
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
     - NMOS pair (352/1 um per side) with cascodes, PMOS loads at 1 um, resistive common-mode sense
   * - ``bias``
     - beta-multiplier constant-gm reference on rppd with start-up, mirrors, vcm = vdd/4, the CMFB amplifier
   * - ``sampler``
     - four LO drivers, 2 pF coupling capacitors, 24 um sampling pairs, the two rotated 1.2 pF history capacitors
       behind them, and the clk2 and lo_half gates
   * - ``sinc_core``
     - three banks of four cells of four 100 fF units a side, integrate, read and reset switches sized per unit,
       0.8 pF output hold capacitors
   * - ``sinc_drivers``
     - 21 two-stage inverter drivers
   * - ``out_buffer``
     - PMOS source follower in its own n-well, 200 uA

Performance
-----------

RESULTS_DATASHEET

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
