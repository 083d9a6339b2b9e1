Channel with the routed sequencer's delays
==========================================

The d_cosim wrapper (``benches/sequencer_rtl.inc``) delays each phase output
by the routed clk2-to-phase delay of its group (ring, clk2 edge and output
edge) and drives it with a ramp from the cells' own slew. The grouped
delays are in ``benches/sequencer_delays.inc``, which the flow bench writes
and compares with the committed copy (row ``routed_delays_current``). The
1.08 V corners take the slow Liberty's latest delay of each group, the
1.32 V corners the fast Liberty's earliest, and typical the typical
Liberty's mean. At slow the grouping drops up to 101 ps of spread between
the outputs of one group (the select gates against the taps), at fast up to
38 ps.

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
     - 19.25
     - 63.30
     - 22,632, 3,770
     - 98,672
     - 232
   * - channel, slow_hot, zero-delay RTL
     - 19.32
     - 65.19
     - 21,184, 4,805
     - 96,700
     - 211
   * - channel, fast_cold, routed delays
     - 21.95
     - 68.37
     - 25,535, 5,731
     - 114,813
     - 263
   * - last sign-off run, slow_hot / fast_cold
     - 19.32 / 21.95
     - 60.54 at worst (fast_hot)
     -
     -
     - 1116 / 1260 (twelve runs on 8 cores)

The grouped delays add 7% of accepted time points and 2% of Newton
iterations at slow_hot, so the channel run keeps its length. The run times
on this machine are about a fifth of the last sign-off run's, which shared
8 cores between twelve runs, so only the same-machine pair compares.

The settle bench at slow_cold with the routed slow delays leaves 0.70% of a
step in bank 0 (all four windows found, 27 s), against 0.49% at the last
sign-off run. The power bench at typical, with the synthesised sequencer on
transistors, gives 7.73 mW (6.50 mW before, as the sequencer now clocks 98
flops against 52), no select overlap and no missing or extra select pulse
(191 s).
