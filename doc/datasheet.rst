rio-sinc datasheet
==================

rio-sinc is one I/Q channel of a 433.92 MHz charge-domain sampling receiver in
IHP SG13G2. The LNTA's output current is integrated for one LO quarter at a
time onto rotating history capacitors and 0.4 pF cells, and a passive sinc²
charge-division FIR decimates each path by 4 to 216.96 MS/s. It runs from one
1.2 V supply (1.08 to 1.32 V) over -40 to 125 C with no trim.

Every figure below names the run that made it and says whether it comes from
the schematic, the extracted bank, the routed sequencer, the real-number model
or an estimate. Figures per corner come from the sign-off run of ``.ci/run``
(``signoff run`` of ``signoff/rio_sinc.toml`` and ``signoff/sinc_core.toml``);
its tables are written to ``build/signoff/rio_sinc/spec/`` and
``build/signoff/sinc_core/spec/``.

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
     - buffered filter outputs, one PMOS follower gate-source voltage above the filter outputs, for 0.3 pF loads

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
       RL of 2.9 kohm between the outputs, CMFB sense at the centre tap through a 10 and 30 kohm divider,
       and a 0.94 pF CMFB compensation capacitor from the centre tap to the CMFB-controlled loads' gates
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
       capacitors; drawn in Magic as one array of clustered groups with a ballasted bus a group
       (``doc/layout.rst``)
   * - ``sinc_drivers``
     - 21 two-stage inverter drivers, 2/4 um into 8/16 um
   * - ``sequencer`` (``rtl/sequencer.sv``)
     - two 12-stage token rings on opposite clk2 edges with trailing copies, a reset synchroniser for each
       edge, the load decision through a latch open while clk2 is high; 97 flops and one latch on the kit's
       standard cells, placed and routed by the kit's OpenROAD flow (``flow/``)
   * - ``out_buffer``
     - PMOS source follower (384 um) in its own n-well, on a current source of three units of the vbp diode
       (about 120 uA at typical)

Performance
-----------

The table below is written by ``make datasheet`` (``measure/corner_table.py``)
from the sign-off runs of ``.ci/run``, one run for each bench and corner. The
channel, settle and power benches simulate the extracted sinc² bank in both
paths (capacitance only) with the other blocks from the schematic, and the
channel and settle benches clock the sequencer RTL through d_cosim with the
routed sequencer's clk2-to-phase delays of their Liberty corner
(``benches/sequencer_delays.inc``). The power bench runs the synthesised
sequencer on the kit's standard-cell transistors. The LNTA benches
(lnta_terms, noise, match, stability, startup, iip3) are schematic only. The
stability bench loads the LNTA with the sampler netlist held in its I+ window
and a 0.4 pF cell on each sampling node, which is the sampler's common-mode
load. The other LNTA benches load it with the sampler's in-band equivalent.
The model rows come from the real-number model with its block simulations at the
corner, the bank rows from the extracted bank alone, and the flow rows from
the routed sequencer.

.. include:: corner_table.rst

The rows ``setup_slack_slow`` to ``routed_delays_current`` are judged once, on
the routed database, and the flow bench prints each Liberty corner's figure
(see Sequencer timing).

Mismatch. The row ``alias_rejection_mismatch`` runs the whole channel at
typical with four fixed-seed mismatch samples (``.option seed`` 1 to 4, the
kit's mismatch models of the MOS devices, resistors and capacitors, every unit
capacitor its own instance, the extracted bank): 20.85 to 21.26 dB of gain and
63.82 to 68.94 dB of alias rejection. The model's Monte Carlo draws every half
unit, history unit and Cdec from the kit's mismatch (1% over the square root
of the area in um², 0.175% for a 50 fF half), 1000 samples with seed 1 at
every corner: its worst rejection is 79.33 (fast_hot) to 80.76 dB. The gain spreads
2.68 dB over the five corners (goal ``gain_spread_db``, limit 4 dB).

The output spectrum of the channel run at typical in the sign-off run above
(extracted bank, routed delays, two tones of -40 dBm, 64 output samples,
``python3 -m measure.channel`` on its record with ``--png``) is
``doc/channel_spectrum.png``: the in-channel
tone in bin 1 at 3.39 MHz, the alias tone in bin 2, and the LNTA's third-order
product of the two tones folded into bin 3.

.. image:: channel_spectrum.png

Sequencer timing
----------------

The sequencer is synthesised by Yosys on the kit's standard cells and placed
and routed by the kit's stock OpenROAD flow (``make flow``, ``flow/config.mk``
and ``flow/sequencer.sdc``) at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners. The flow bench reads the routed database with its
parasitics at each Liberty corner alone, at 867.84 MHz with a 5% derate, in
the sign-off run:

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Break-before-make, worst node (ns)
   * - slow_1p08V_125C
     - 0.000 (the latch borrows)
     - 0.090
     - 0.273 (i0)
   * - typ_1p20V_25C
     - 0.017 (the latch borrows)
     - 0.154
     - 0.351 (i0)
   * - fast_1p32V_m40C
     - 0.205
     - 0.101
     - 0.384 (i0)

The detailed route ends with no violation. At the slow and typical
corners the load decision's latch borrows time, and OpenSTA reports its check
as met with no slack. Elsewhere the least setup slack at slow is 0.05 ns, at
the select outputs' setting edges and at a leading stage into its trailing
copy. The constraints take clk2's waveform from the clock bench
(``benches/clock.sp``: high for 556 ps and a period alternating 1137 and
1168 ps at slow_hot), and a select must be set 0.86 ns after its clk2 edge
(0.88 ns after a falling edge), so that it reaches 90% of its swing through
its phase driver before its window opens at the sampling switch's gate.
Break-before-make is 476 ps (456 ps on the Q nodes) less the latest clearing
after the earliest setting on each sampling node, at one corner. The flow
takes about 30 s of wall time on 2 cores. The pre-route figures and the
derivation of the constraints are in ``doc/notes/sequencer_timing.rst``.

Real-number model
-----------------

``model/rio_sinc_model.sv`` follows the charge through the sampling network
one LO quarter at a time in Icarus, with the sequencer RTL itself making the
reads and resets, and takes every parameter from block simulations at the
corner of the run that calls it (``doc/model.rst``). In the sign-off run it
agrees with the transistors on conversion gain within 0.29 dB (row
``model_agreement``, from each channel run's post script), and in bank mode
with the extracted bank's alias rejection within 1.83 dB (row
``bank_model_agreement``). The model's own gain is 19.32 (slow_hot) to 21.79 (fast_cold) dB over the
corners.

The model bench sweeps a tone from 0 to 2 GHz on the 3.39 MHz grid
(``make model``, typical, ``doc/model_sweep.rst``). The worst decimation alias
that lands in the record's bins 1 or 2 is 67.6 (fast_hot) to 71.7 dB below the
in-channel tone over the corners (row ``model_alias_bands``). The odd
harmonics of Fc are mixed down like Fc itself and only the match and the
integration window reject them (about 37 dB at 1305 MHz).

.. image:: model_sweep.png

The Monte Carlo histogram of the worse path's alias rejection at typical
(1000 samples, seed 1, ``make model``):

.. image:: model_mc.png

Drawn bank
----------

The I-path ``sinc_core`` is drawn by ``layout/sinc_core.tcl`` as one array of
12 by 16 half units, each group's halves in one cluster and its point mirror,
so that every coefficient group shares the array's centroid, with one
ballasted bus a group so that each group's wiring follows its unit count
(``doc/layout.rst``). The sign-off run of ``signoff/sinc_core.toml`` passed
DRC, LVS and the capacitance-only extraction, gives an area of 69,042 um², and
printed the bank's rows in the table above. The largest offset of a
coefficient group's centroid from the array's is 2.1e-14 um (row
``unit_centroid``, from the drawn positions). The single-sample taps of the
bank (bench ``taps``, ``signoff sim signoff/sinc_core.toml taps``) are within
0.01 units of +1 -2 +3 -4 +3 -2 +1 0 at every corner, with at most 0.027 units
on a newer sample.

.. image:: sinc_core_layout.png

Input compression
-----------------

``make compression`` ran the channel bench with both tones swept from -40 to
-15 dBm each, at typical and slow_cold, on the extracted bank with the routed
delays (``doc/compression.rst``). The gain falls by 1 dB at -24.5 dBm per tone
at typical and at -28.8 dBm at slow_cold. At that level the output buffers'
current sources keep 0.187 V (typical) and 0.113 V (slow_cold) above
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

In the run of ``make crossed`` on the final design (schematic LNTA and bias,
extracted bank and routed delays in the settle and channel runs), every LNTA
and bias row held at every crossing: S11 -8.4 dB at worst, noise figure
4.37 dB at worst, phase margin 68.5 deg or more, start-up within 52 ns, output
CM within 25 mV. The settle bench read 0.07 to 0.53% at the seven crossings.
The channel at the crossings of least and most predicted gain gave 19.14 dB
(fast_hot_1v08_low_r_high_c) and 21.65 dB (slow_cold_low_rc), with 59.9 and
62.4 dB of alias rejection and a model error of 0.25 and 0.05 dB.
``s11_typical`` reads -8.4 dB at two hot crossings at 1.08 V, where its -10 dB
typical-only limit does not apply.

Estimates
---------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is the LNTA's with the match, from ``.noise``.
The receiver noise figure adds the kT/C noise of the sinc² cells and the
output hold, referred to the source through the conversion gain, by the method
of Latiri, *Architecture and design of a reconfigurable RF sampling receiver*,
Appendix B. ``make receiver-nf`` computed it from the sign-off run above
(``doc/receiver_nf.rst``). It is an estimate: noise folded in from the alias
bands, the buffers and LO phase noise are left out, and the cells are taken
at their units' nominal capacitance, without the drawn wiring (0.36 times the
units) that lowers their kT/C noise.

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
     - 4.99
     - 4.56
     - 6.67
     - 3.95
     - 5.88

Wake-up
-------

Every bench starts the floating sampling network at vcm, so no run shows the
wake-up from power-on. The recovery of vcm is estimated here from the
component values of the netlists and the extracted bank. The vcm divider (four rppd units of 19.9 kohm
at typical, from an operating point of one unit) has a Thevenin resistance of
15.0 kohm and is decoupled by 20.2 pF of MIM. The first resets of the three
banks connect the cells to vcm, and the reads and the sampling pairs bring the
hold capacitors, the sampling lines and the coupling capacitors' dec plates to
the same level. If every floating node starts at 0 V, that is 34.5 pF in all
(in each path 9.6 pF of units, 3.4 pF of their wiring, 1.6 pF of hold and
0.6 pF of sampling and output lines, and 4 pF of Cdec), and the charge sharing
of the first three hops pulls vcm from 0.300 V to 0.111 V. The divider then
restores it with a time constant of 15.0 kohm times 54.7 pF, 0.82 us. vcm is
within 3 mV (1%) of its final value after about 3.4 us at typical. At the
slow corners the resistors and capacitors are both 10% higher and vcm takes
about 4.1 us. These vcm figures are an estimate and were not simulated. The
bias reference starts within 29 ns of its release from the zero-current state
with the supply up (startup bench). The LNTA's gate bias reaches the input
pair through the 50 kohm gate resistors, which charge the match's 100 pF
dc-block capacitors with a 5 us time constant. The LNTA is still off 3.4 us
after power-on, so this, not vcm, sets the wake-up time, which is not stated.
