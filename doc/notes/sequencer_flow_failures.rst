Sequencer and flow: failures on the way
=======================================

Reset copies merged
-------------------

The first restructured RTL copied the last stage of each reset synchroniser
in one always block. Yosys merged the copies into one flop (opt_merge merges
cells with equal inputs, ``keep`` or not), and the same happened to read-tap
copies that shared a reset with the ring stages that they copy. Fix: the
copies are one-flop modules marked ``keep_hierarchy``, read with
``read_slang --keep-hierarchy`` and flattened after mapping, and every copy
sits on a reset group other than that of the flop it duplicates.

Phase outputs behind the clock tree
-----------------------------------

The latest output bound is counted from the clk2 pin. On the first routed
sequencer the clock tree took 0.45 ns at the slow corner, and a select then
went through a flop, the kit's or2 and a port buffer, 1.08 ns in all against
0.75 ns. Fix: no port buffers, a two-level tree of strong buffers with one
inv_1 for each falling-edge flop, select gates fed by copies of the leading
stages, and a NAND of the copies' Q_N outputs in place of the or2. The steps
and their slack are in Sequencer timing.

Symmetric clk2 after global routing
-----------------------------------

The stock flow's global-route step writes its constraints again after its
repair, and recreates clk2 without its waveform, so every later step saw a
symmetric clock. Fix: a POST_GLOBAL_ROUTE_TCL hook reads the SDC again. The
flow bench reads the SDC itself and is not affected.

Bank 0 short of windows in the settle bench
-------------------------------------------

With the first restructured RTL the reset release took three clk2 cycles
more, and the settle bench at slow_cold found 2 of bank 0's four windows in
its 12 ns (residue 0.61%). Fix: the load decision waits for one valid lo_half
sample behind a one-flop hold-off, not for two, which gives back one cycle.
The bench then finds all four windows: 0.70% at slow_cold with the routed
slow delays, against 0.49% on the zero-delay RTL.
