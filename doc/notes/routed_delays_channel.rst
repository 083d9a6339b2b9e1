Channel with the routed sequencer's delays
==========================================

The d_cosim wrapper (``benches/sequencer_rtl.inc``) delays each phase output
by the routed clk2-to-phase delay of its group (ring, clk2 edge and output
edge) and drives it with a ramp from the cells' own slew. The grouped
delays are in ``benches/sequencer_delays.inc``, which the flow bench writes
and compares with the committed copy (row ``routed_delays_current``). The
1.08 V corners take the slow Liberty's latest delay of each group, the
1.32 V corners the fast Liberty's earliest, and typical the typical
Liberty's mean. The grouping drops up to 118 ps of spread between the
outputs of one group at slow (the clearing of the select gates against that
of the taps), 72 ps at typical and 38 ps at fast.

Runs of ``signoff sim signoff/rio_sinc.toml BENCH --corner NAME --samples 0``
on the extracted bank, two at a time on the 8-core machine beside other
jobs. The zero-delay row is the previous RTL, run on the same machine for
the time comparison; the last sign-off run's figures are from its report.

.. list-table::
   :header-rows: 1

   * - Run
     - Gain (dB)
     - Alias rejection (dB)
     - Time points (accepted, rejected)
     - Newton iterations
     - ngspice time (s)
   * - channel, slow_hot, routed delays
     - 19.24
     - 62.88
     - 22,842, 3,607
     - 98,382
     - 198
   * - channel, slow_hot, zero-delay RTL
     - 19.32
     - 65.19
     - 21,184, 4,805
     - 96,700
     - 211
   * - channel, fast_cold, routed delays
     - 21.96
     - 65.97
     - 25,062, 5,730
     - 113,450
     - 235
   * - last sign-off run, slow_hot / fast_cold
     - 19.32 / 21.95
     - 60.54 at worst (fast_hot)
     -
     -
     - 1116 / 1260 (twelve runs on 8 cores)

The grouped delays add 8% of accepted time points and 2% of Newton
iterations at slow_hot, so the channel run keeps its length. The run times
on this machine are about a fifth of the last sign-off run's, which shared
8 cores between twelve runs, so only the same-machine pair compares.

The settle bench at slow_cold with the routed slow delays leaves 0.70% of a
step in bank 0 (all four windows found, 18 s), against 0.49% at the last
sign-off run. The power bench at typical, with the synthesised sequencer on
transistors, gives 7.73 mW (6.50 mW before, as the sequencer now clocks 97
flops and a latch against 52 flops), no select overlap and no missing or
extra select pulse (172 s).

Faster phase drivers
--------------------

With the routed delays above, the I selects' setting edge kept only 2.5 ps of
routed slack at slow, because the phase driver took 291 ps from its input to
90% at slow_hot. The drivers were widened to 8/16 um behind a 2/4 um input
stage (225 ps at slow_hot), the latest output bound moved from 0.80 to
0.86 ns, and the flow was run again: 0.05 ns at the outputs, 0.273 ns of
break-before-make at worst. With the new delays the settle bench at
slow_cold leaves 0.62% (all four windows) and the power bench at typical
gives 7.77 mW with no select overlap and no missing or extra pulse.
