Settling bench on the extracted bank
====================================

The settling bench charges the cells of bank 0 to 0.1 V differential and
measures what is left of each step when the integration window closes. On the
extracted bank the node names are flat below the path
(``xdut.xsinci.xbank0_xc0_ap`` instead of ``xdut.xsinci.xbank0.xc0.ap``), so
the deck's probes use the flat names.

The first runs on the extraction read a residue of 33.6% at slow_cold with
the cells set by ``.ic``, and 30.1% with a ``uic`` start, against 0.18% on
the schematic bank. Two faults lay behind these figures, one in the bench and
one in the layout.

Lost operating point
--------------------

Cause. With the extracted bank, ngspice's default sparse solver fails the
operating point of the whole channel (direct Newton, both kinds of gmin
stepping and source stepping), with or without ``.ic`` lines and with or
without the wiring capacitors. The schematic bank converges by gmin stepping.
ngspice then falls back to a pseudo-transient operating point of 10 us, which
is only twice the time constant of the LNTA's gate bias (50 kohm into the
100 pF DC block of the match). The LNTA gates start 70 mV low, the pair
carries little current, and the outputs start at the supply, where the
CMFB takes microseconds to pull them back.

Fix. The cells, the history capacitors and the sampling lines are reached
only through switches that are off in the operating point, so they are all but
floating, most of all at the cold corners. The transient decks that hold the
bank (channel, settle, power and impulse) select the KLU solver and put
1 Gohm from every node to ground (``.option klu rshunt=1e9``). KLU alone made
the operating point converge at the five locked corners, but at two cold
crossings of ``make crossed`` (slow_cold_low_rc, fast_cold_high_rc) it still
fell back to the pseudo-transient. The settle bench read 8.3% at the first and
could not run at the second. With the shunt as well both converged and read
0.50% and 0.44%. The
shunt drains at most 1.4e-4 of a cell's charge over its longest hold. The
schematic bank gives the same operating point with either solver (LNTA output
0.518 V at slow_cold). A 200 us pseudo-transient was tried as well and failed
with a time step too small after 340 s.

The settle bench no longer sets the cells with ``.ic``. Ideal switches charge
them during the operating point and open at 1.5 ns, before reset is released,
so the charge does not depend on how the operating point was found.

Crosstalk between the sampling lines
------------------------------------

Cause. With the operating point right, the extraction read 1.03 to 1.86% at
slow_cold (0.04 to 0.18% for the schematic bank in the same deck). The cell
met the history capacitor within 0.4 mV by the middle of each window and then
moved away from it again. The four sampling lines (n0p, n0n, n1p, n1n) and the
21 gate lines ran the width of the array at 0.8 um pitch with no shield, and
neighbours coupled 63 fF. When the next cell's select joined its charged
cell to n1 in the middle of a window on n0, n1p kicked n0n through 63 fF, and
n0p had no such neighbour, so the kick was differential.

Fix. The lines are at 1.6 um pitch with a grounded Metal3 shield between
neighbours and one outside each group of terminal lines, so every sampling
line sees ground on both sides (149 to 157 fF to ground, under 5 fF to any
other net). The settle bench then read 0.40% at slow_cold on the extraction, and
0.38% with the shunt of the first fix
(``signoff sim signoff/rio_sinc.toml settle --corner slow_cold``).

Steady common mode
------------------

Cause. Both runs above started the sampling network near 0 V, and vcm sagged
under the first resets (see the note on the common mode at the start of the
channel run), so the switches had more overdrive than in steady state. With
every floating node started at vcm the same bench read 1.37% at slow_cold.
The cell met the history capacitor within 0.1 mV by the middle of the window
and then drifted 0.5 mV away, a share of the current that the LNTA load drains
through the history switch and the select.

Fix. The history switches are 48 um (8 fingers) instead of 24 um, and the
bench read 0.49% at slow_cold. The LO drivers were left as they are, so their
last stage now drives 144 um of gates.
