rio-sinc datasheet
==================

rio-sinc is one I/Q channel of a 433.92 MHz charge-domain sampling receiver in
IHP SG13G2. The LNTA's output current is integrated for one LO quarter at a
time onto rotating history capacitors and 0.4 pF cells, and a passive sinc²
charge-division FIR decimates each path by 4 to 216.96 MS/s. It runs from one
1.2 V supply (1.08 to 1.32 V) over -40 to 125 C with no trim.

Every figure below names the run that made it and says whether it comes from
the schematic or from the extracted bank. Figures per corner come from the sign-off run of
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
     - buffered filter outputs, one PMOS follower |vgs| above the filter outputs, for 0.3 pF loads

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
       behind them on 48 um switches, the clk2 gate and the lo_half latch (set by lo_ip, cleared by lo_in), with a twin of the latch's
       gates on the Q drivers so that all four LO drivers carry the same load
   * - ``sinc_core``
     - three banks of four cells of four 100 fF units a side, each unit drawn as two 50 fF halves, one node and
       one integrate, read and reset switch a coefficient group (8, 4 and 2 um a unit), 0.8 pF output hold
       capacitors; drawn in Magic (``doc/layout.rst``)
   * - ``sinc_drivers``
     - 21 two-stage inverter drivers
   * - ``out_buffer``
     - PMOS source follower (384 um) in its own n-well, on a current source of three units of the vbp diode
       (about 120 uA at typical)

Performance
-----------

Figures from the sign-off run of ``.ci/run``, one run for each bench and
corner. The channel, settle and power benches simulate the extracted sinc²
bank in both paths (capacitance only) with the other blocks from the
schematic. The LNTA benches (lnta_terms, noise, match, stability, startup,
iip3) are schematic only.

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
     - 21.04
     - 20.50
     - 19.32
     - 21.95
     - 21.01
   * - Alias rejection (dB)
     - channel
     - 61.92
     - 65.12
     - 65.19
     - 62.15
     - 60.54
   * - I/Q gain difference (dB)
     - channel
     - 0.006
     - 0.009
     - 0.035
     - 0.057
     - 0.007
   * - Wanted sideband over image (dB)
     - channel
     - 43.4
     - 44.9
     - 41.7
     - 43.2
     - 43.0
   * - Buffer current-source margin (V)
     - channel
     - 0.330
     - 0.177
     - 0.207
     - 0.453
     - 0.468
   * - LNTA output CM error (mV)
     - lnta_terms
     - +2
     - -21
     - -15
     - +10
     - +25
   * - LNTA noise figure with the match (dB)
     - noise
     - 3.53
     - 3.10
     - 4.51
     - 2.81
     - 4.24
   * - Worst S11, 425 to 443 MHz (dB)
     - match
     - -14.95
     - -10.43
     - -14.54
     - -12.53
     - -7.87
   * - CMFB phase margin (deg)
     - stability
     - 57.4
     - 61.0
     - 67.1
     - 51.4
     - 57.6
   * - Bias start-up from the stuck state (ns)
     - startup
     - 13.0
     - 11.7
     - 8.1
     - 11.4
     - 28.9
   * - Charge-sharing residue (%)
     - settle
     -
     - 0.49
     -
     -
     -
   * - Supply power (mW)
     - power
     - 6.50
     -
     -
     -
     -
   * - LNTA IIP3 (dBm)
     - iip3
     - -13.1
     -
     -
     -
     -

Four mismatch samples of the channel at typical (``.option seed`` 1 to 4 with
the kit's mismatch models of the MOS devices, resistors and capacitors, every
unit capacitor its own instance, the extracted bank) gave 20.80 to 21.02 dB of
gain and 61.5 to 63.5 dB of alias rejection. The gain spreads 2.64 dB over the five corners
(goal ``gain_spread_db``, limit 4 dB). The bias reaches its working current
8 to 29 ns after the reference nodes are released from the stuck state, and
the copy of the reference current then lies inside the 25 to 100 uA window
at every corner.

The output spectrum of the channel run at typical in the sign-off run above
(extracted bank, two tones of -40 dBm, 64 output samples) is
``doc/channel_spectrum.png``: the in-channel
tone in bin 1 at 3.39 MHz, the alias tone in bin 2, and the LNTA's
third-order product of the two tones folded into bin 3.

.. image:: channel_spectrum.png

Drawn bank
----------

The I-path ``sinc_core`` is drawn by ``layout/sinc_core.tcl`` with the two
halves of every unit point-symmetric about the array centre, so that every
coefficient group shares the array's centroid. The sign-off run of
``.ci/run`` on ``signoff/sinc_core.toml`` passed DRC, LVS and the
capacitance-only extraction, and printed these figures of the extracted bank
alone (bank bench, two tones as held samples, 32-sample FFT):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Bank alias rejection (dB, extracted)
     - 44.64
     - 46.79
     - 47.22
     - 42.65
     - 42.85

The largest offset of a coefficient group's centroid from the array's is
1.7e-13 um (row ``unit_centroid``, from the drawn positions). The channel,
settle and power benches of the channel configuration simulate this
extraction in both paths (``doc/layout.rst``). The bank's margin over its
40 dB is small because the wiring on each group node does not follow the
group's unit count. Four rearrangements of the buses and units did not
improve it (``doc/notes/bank_wiring.rst``). In the whole channel the history
capacitor's IIR and the integration window add their rejection, and the
alias rejection is 60.5 dB or more at every corner.

Input compression
-----------------

``make compression`` ran the channel bench with both tones swept from -40 to
-15 dBm each, at typical and slow_cold, on the extracted bank
(``doc/compression.rst``). The gain falls by 1 dB at -24.4 dBm per tone at
typical and at -28.8 dBm at slow_cold. At that level the output buffers'
current sources keep 0.189 V (typical) and 0.114 V (slow_cold) above
saturation, against the 0.1 V that the plan asks for a full-scale output.

Crossed corners
---------------

``make crossed`` runs the short benches of the LNTA and bias (match, noise,
stability, startup, lnta_terms) and the settle bench at seven crossings
outside the locked corners: slow transistors with low-corner passives, cold
and hot; fast and hot at 1.08 V with each of the four pairings of the
resistor and capacitor corners; and fast and cold with high-corner passives.
It then runs the channel at the two crossings whose predicted gain from
``lnta_terms`` is lowest and highest. The table is
``doc/crossed_corners.rst``, with the extracted bank in the settle and channel
runs. A row that applies only at
one locked corner (``s11_typical``, ``settling``, ``function_typical``) is
printed at every crossing as signoff judged it, so its limit is a reference
there rather than a requirement.

In the run of ``make crossed`` on the final design, every LNTA and bias row
held at every crossing: S11 -8.4 dB at worst, noise figure 4.37 dB at worst,
phase margin 56 deg or more, start-up within 52 ns, output CM within 25 mV.
The settle bench read 0.37 to 0.65% at the seven crossings. The channel at the
crossings of least and most predicted gain gave 18.98 dB
(fast_hot_1v08_low_r_high_c) and 21.58 dB (slow_cold_low_rc), with 66.2 and
61.3 dB of alias rejection, so the gain over the locked corners and these
crossings together spans 2.97 dB. ``s11_typical`` reads -8.4 dB at two hot
crossings at 1.08 V, where its -10 dB typical-only limit does not apply.

Estimates
---------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is the LNTA's with the match, from ``.noise``.
The receiver noise figure adds the kT/C noise of the sinc² cells and the
output hold, referred to the source through the conversion gain, by the method
of Latiri, *Architecture and design of a reconfigurable RF sampling receiver*,
Appendix B. ``make receiver-nf`` computed it from the sign-off run above
(``doc/receiver_nf.rst``). It is an estimate: noise folded in from the alias
bands, the buffers and LO phase noise are left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - LNTA noise figure (dB, schematic .noise)
     - 3.53
     - 3.10
     - 4.51
     - 2.81
     - 4.24
   * - Receiver noise figure, estimate (dB)
     - 5.04
     - 4.57
     - 6.70
     - 3.98
     - 5.92
