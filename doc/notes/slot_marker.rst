Slot marker lost with a late lo_qp
==================================

Settle-bench runs at typical on the earlier sampler, with lo_qp alone
delayed, loaded the ring with lo_qp 20 and 50 ps late (residue 0.59% and
0.55%), but with lo_qp 100 ps late no select rose in 12 ns, so the channel was
dead.

Cause. The slot marker was lo_half = lo_ip or lo_qp, and the sequencer samples
it on the falling clk2 edge that ends an I+ window. That is the instant at
which lo_ip hands over to lo_qp, so a late lo_qp leaves lo_half low at the
sampling edge, the sequencer sees every slot as I-, and stage 0 never loads.
The benches drove exact copies of one LO pulse, so none of them saw it.

Fix. lo_half now comes from a NAND latch in the sampler, set by lo_ip and
cleared by lo_in through the LO drivers' first inverters. It changes only at
the rising clk2 edges and sits still for a whole window on either side of
each falling edge, whatever the timing of lo_qp and lo_qn. The RTL include
now loads clk2, rst_n and lo_half with the input pin capacitance of the
synthesised netlist (94.5, 15.3 and 1.4 fF in the typical Liberty).

The logic bench models the latch and runs every reset and token case with
each LO phase 100 ps early and late alone, and with two mixed sets. It
reports no failures. With the old marker modelled in its place, the same
bench gives 81 failures, every case of the three sets in which lo_qp rises
100 ps after lo_ip falls.

Skew runs
---------

``make skew`` runs the settle bench (16 ns) at every corner with
lo_qp 100 ps early and 100 ps late. Bank 0 of the I path must see each of its
four cells take one integration window inside its select, as with exact
phases, which holds only if the ring loaded in an I+ slot.

.. list-table::
   :header-rows: 1

   * - Corner
     - lo_qp
     - Windows
     - Residue (%)
   * - typical
     - 100 ps early
     - 4
     - 2.89
   * - typical
     - 100 ps late
     - 4
     - 0.43
   * - slow_cold
     - 100 ps early
     - 4
     - 2.05
   * - slow_cold
     - 100 ps late
     - 4
     - 0.15
   * - slow_hot
     - 100 ps early
     - 4
     - 1.68
   * - slow_hot
     - 100 ps late
     - 4
     - 0.08
   * - fast_cold
     - 100 ps early
     - 4
     - 2.82
   * - fast_cold
     - 100 ps late
     - 4
     - 0.46
   * - fast_hot
     - 100 ps early
     - 4
     - 2.96
   * - fast_hot
     - 100 ps late
     - 4
     - 0.20

The ring loaded in step at every corner and skew (``make skew`` with the
extracted bank, the routed sequencer's delays and the 8/16 um phase drivers). The residue is the skew's own effect on charge sharing. With lo_qp
early, the Q+ pair opens before the I+ window closes, and with lo_qp late it
is still on as I- opens, so both pairs share dec for 100 ps. The settling row
holds for the bench's exact quadrature phases and is not claimed under skew.
