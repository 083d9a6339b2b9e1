Settling bench on the extracted bank
====================================

The settling bench charges the cells of bank 0 with ``.ic`` on their group
nodes and measures what is left of each step when the integration window
closes. On the extracted bank the node names are flat below the path
(``xdut.xsinci.xbank0_xc0_ap`` instead of ``xdut.xsinci.xbank0.xc0.ap``), so
the deck's ``.ic``, ``save`` and ``let`` lines must use the flat names.

With the flat names the run at slow_cold printed a residue of 33.6% in 642 s
of CPU, against 0.18% in 87 s on the schematic bank.

Cause. With the ``.ic`` lines the initial operating point of the extracted run
does not converge (dynamic and true gmin stepping and source stepping all
fail), and ngspice falls back to a transient operating point that does not hold
the initial conditions. The cells start at 4.6 mV instead of 100 mV, so the
steps are a few millivolts and the residue is a ratio of small numbers. The
same deck without the ``.ic`` lines converges by gmin stepping, and the
schematic bank converges with them.

Status. Not fixed. The bank's own checks are not affected, and the cause of the
failed operating point with the extracted nodes clamped is not yet known.

A second start was tried on a scratch copy of the deck with the flat names:
the transient starts from the ``.ic`` values with ``uic``, and reset is
released at 30 ns, once the bias has started. The residue at slow_cold was
30.1% (``signoff sim`` of the copy), so the large residue is not only the
failed operating point. A copy with more gmin and source steps
(``gminsteps=50 srcsteps=50 itl1=1000``) still failed its operating point.
The channel configuration keeps the schematic bank until this is understood.
