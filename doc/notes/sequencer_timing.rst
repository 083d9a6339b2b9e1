Sequencer timing
================

Each clk2 edge has its own reset synchroniser: a first stage on rst_n and
copies of the second stage, each driving the resets of one group of flops, so
every recovery check is a full clk2 period long. The copies sit in modules of
their own until mapping is done, because synthesis merges equal registers.
The load decision is formed after a falling edge from the trailing copies,
from lo_half of the window that just closed, and from a flop that holds it
off until that sample is valid. It passes a latch that is open while clk2 is
high and reaches stage 0 of the I ring at the next rising edge, a whole
period after its inputs changed. A leading stage drives only the next stage,
its trailing copy and the copy that feeds its select gate. The read and reset
taps and the select gates take copies of their own, and the Q ring's
trailing stages copy the I ring's leading copies a full period later, so no
flop path crosses from the falling to the rising edge in half a period. Each
select is a NAND of its two copies' Q_N outputs (``rtl/nand_selects.py``
rewrites the or2 that Yosys maps), which is about 0.15 ns sooner at the slow
corner than the kit's or2. The synthesised sequencer holds 97 flops and one
latch.

The logic bench passes every reset, token and LO-skew case (0 failures, 0
unknown outputs). Reset release now takes 4 to 7 clk2 cycles to the first
matching output, against 4 to 5 before.

Constraints
-----------

The SDC (``flow/sequencer.sdc``) takes clk2 from the clock bench
(``benches/clock.sp``, the sampler alone with the routed clk2 pin's 30 fF),
``signoff sim signoff/rio_sinc.toml clock`` at each corner, about 7 s each:

.. list-table::
   :header-rows: 1

   * - Corner
     - High (ps)
     - Period (ps)
     - Window lag, I+ / I- / Q+ / Q- (ps)
     - Driver to 90% (ps)
   * - slow_hot
     - 556 to 566
     - 1137 and 1168
     - 1091 / 1106 / 1113 / 1118
     - 225
   * - slow_cold
     - 562 to 570
     - 1140 and 1165
     - 1094 / 1107 / 1110 / 1114
     - 221
   * - fast_cold
     - 567 to 572
     - 1145 and 1159
     - 1128 / 1135 / 1139 / 1140
     - 100
   * - fast_hot
     - 562 to 568
     - 1144 and 1160
     - 1125 / 1133 / 1140 / 1141
     - 112

A window opens where its switch gate crosses half the supply, and its lag is
counted from the clk2 edge that sets its select. The latest output bound is
that lag less the phase driver's delay from its input to 90% of its swing:
0.86 ns after a rising edge and 0.88 ns after a falling one, from slow_hot
(866 and 888 ps, rounded down).
The waveform takes the shortest high time (556 ps), so rising-to-falling
paths carry no uncertainty, and the others take 20 ps for the short period
and the short low time (581 ps). The earliest bound is 0.1 ns. With the
synthesised netlist's 120 fF on clk2 the I+ lag at slow_hot was 1046 ps, so
the clk2 pin load moves the bound by 45 ps.

Pre-route timing
----------------

``flow/preroute.tcl`` on ``build/rtl/sequencer_synth.v`` with OpenSTA, ideal
clocks, 5% derate:

.. list-table::
   :header-rows: 1

   * - Check
     - slow_1p08V_125C (ns)
     - fast_1p32V_m40C (ns)
   * - Setup, flop to flop (a leading stage into its trailing copy)
     - 0.086
     - 0.330
   * - Setup through the load latch into stage 0
     - 0.453
     -
   * - Recovery
     - 0.180
     - 0.751
   * - Removal
     - 0.490
     - 0.192
   * - Hold (phase outputs, earliest bound)
     - 0.169
     - 0.008

At slow the decision reaches the latch 179 ps after it opens, and OpenSTA
reports the latch's own check as met with no slack, as it does for any path
that borrows. The 0.453 ns is that of the path through the latch.

Routed timing
-------------

``make flow-bench`` (the flow bench) runs the kit's OpenROAD flow on that
netlist in about 40 s of wall time on 2 cores, then reads the routed database
with its parasitics at each Liberty corner alone with the 5% derate:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Break-before-make margin, worst node (ns)
   * - slow
     - 0.000
     - 0.090
     - 0.273 (i0)
   * - typical
     - 0.017
     - 0.154
     - 0.351 (i0)
   * - fast
     - 0.205
     - 0.101
     - 0.384 (i0)

The detailed route ends with no violation. At slow the load latch borrows,
so its check shows no slack, and the path through it into stage 0 keeps
0.25 ns. Elsewhere the least slack at slow is 0.05 ns, at the I and Q
selects' setting edges (phase_i[5], phase_q[5]) and at a leading stage into
its trailing copy. At typical the latch again borrows (0.017 ns). The clock
tree puts 0.32 to 0.45 ns between the clk2 pin and the flops at the slow
corner, and a select launched at a rising edge then has 0.3 ns of flop and
0.1 ns of NAND against 0.86 ns.

Attempts, each a flow run. The first six figures are the worst slack of the
flow's own final report (both Liberty corners, no derate, latest bound
0.75 ns on every output edge); the last two are the flow bench's at slow
with the derate:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst setup slack (ns)
   * - First restructured RTL, or2 selects, port buffers, stock tree
     - -0.38
   * - buf_8 and buf_16 tree, no port buffers
     - -0.29
   * - False paths for the select edges that the OR never passes, 64
       clocked flops, a buf_16 at the root
     - -0.21
   * - Selects from leading copies through a NAND of Q_N outputs
     - -0.18
   * - Reset and read taps from copies
     - -0.11
   * - One inv_1 for each falling-edge flop in the tree, no dummy loads
     - -0.06
   * - Bounds from the routed clk2 load, derate in the SDC, Q trailing
       stages from the I copies, load decision copied for the Q ring
     - -0.031 (the load decision into stage 0, and the I selects' clearing)
   * - Load decision through a latch, buf_8 tree, latest bound on the
       setting edges only
     - 0.000 (the latch borrows), 0.0025 at the outputs
   * - Phase drivers of 8/16 um after a 2/4 um input stage, 225 ps to 90%
       at slow_hot against 291 ps, so the latest bound moves from 0.80 to
       0.86 ns (0.82 to 0.88 ns after a falling edge)
     - 0.000 (the latch borrows), 0.05 at the outputs
