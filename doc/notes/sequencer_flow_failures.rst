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

Load decision late at the rising edge
-------------------------------------

lo_half is steady only at the falling edge, so the load decision is formed
in the falling edge's flops and must reach stage 0 at a rising edge. As a
flop at the falling edge it had half a period for that, and on the routed
sequencer at slow the falling edge's flops sit about 0.1 ns later in the
clock tree than the rising edge's (an inverter each, and the derate), which
left -0.031 ns. Fix: the decision passes a latch open while clk2 is high,
which takes it while its inputs hold still and keeps it through the next
rising edge, a whole period after they changed (0.252 ns of slack through the
latch at slow).

Clearing edges held to the setting bound
----------------------------------------

The first constraints held every edge of every phase output to the latest
bound derived for setting a select, so the I selects' clearing edge, launched
at the falling edge behind the tree's inverters, missed by 14 to 18 ps. That
bound has no meaning for clearing: a select may clear late as long as the
next select on its node is set later still, at the same corner, which the
flow bench's break-before-make row judges (0.273 ns at worst with the present
phase drivers). The latest
bound now applies to the setting edges, and the earliest bound to the
clearing ones.
