Run time
========

The whole-channel transient holds about 560 PSP transistors and 230 MIM
instances, with the sequencer RTL in d_cosim, over 345.5 ns: 50 ns of
settling and a record of 64 output samples. Every ngspice run is on one
thread. CPU times below are user time of the run from ``/usr/bin/time``
(``signoff sim``) or of ngspice alone, with six to nine simulations sharing
the 8-core machine.

Profile of the channel run
--------------------------

ngspice's ``rusage all`` after the transient of the channel run at typical
(schematic, run of ``signoff sim ... channel --corner typical`` with the
deck's old settings: gear, reltol 1e-3, ``tran 10p 345.5n 0 10p``):

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Accepted time points
     - 42,512
   * - Rejected time points
     - 2,098
   * - Newton iterations
     - 152,716
   * - Device evaluation (matrix load)
     - 1,213 s
   * - Matrix factor and solve
     - 81 s and 19 s
   * - Truncation error
     - 35 s
   * - Whole transient
     - 1,388 s

Nearly all of the time is device evaluation, about 8 ms for each Newton
iteration. The cuts therefore have to remove time points or iterations.

Shorter runs of the same deck (60 ns, typical, ngspice alone) showed where
they come from:

.. list-table::
   :header-rows: 1

   * - Settings
     - Accepted
     - Rejected
     - Iterations
     - CPU (s)
   * - gear, 10 ps cap, sequencer in d_cosim (old)
     - 7,325
     - 362
     - 26,157
     - 231
   * - gear, 10 ps cap, phases from PWL sources
     - 7,326
     - 271
     - 25,088
     - 212
   * - gear, 20 ps cap
     - 5,288
     - 943
     - 22,448
     - 186
   * - gear, 50 ps cap
     - 4,598
     - 1,273
     - 21,764
     - 189
   * - gear, no cap
     - 4,536
     - 1,291
     - 21,633
     - 177
   * - gear, no cap, reltol 2e-3
     - 3,694
     - 628
     - 16,657
     - 139
   * - gear, no cap, reltol 2e-3, phases from PWL sources
     - 3,627
     - 583
     - 15,359
     - 119
   * - trap, no cap
     - 3,535
     - 697
     - 16,728
     - 138
   * - trap, no cap, abstol 1e-10
     - 3,535
     - 697
     - 16,537
     - 132

The findings are these.

- The 10 ps step cap does much more than the breakpoints. The LO pulses and
  the bridge outputs set about seven breakpoints a nanosecond, and with the
  cap removed the truncation error sets the step between them. The cap
  forced 60% more accepted time points. A cap of 50 ps gives nearly the
  points of no cap at all, but more steps are rejected.
- The d_cosim bridge costs 8 to 14% of the run. The same deck with the 42
  phases replayed from PWL sources of the same waveforms (profiling only)
  took the same time points and 4% fewer iterations with the old settings
  (8% with the new ones), and its filter outputs matched the bridge run
  within 10 uV.
- Settling cannot be cut. The figures of the old run taken from records that
  start earlier hold from 45.9 ns on (gain within 0.001 dB, rejection within
  0.1 dB), lose 0.6 dB of rejection at 41.3 ns and 3.7 dB at 36.7 ns. Only
  two output samples, 9.2 ns, would be saved.
- ``save`` already keeps only the filter outputs, the buffer outputs and four
  device parameters, and ``xtrtol=7`` stays, so the transient tolerance is the
  analog default despite the XSPICE devices.
- abstol does not change the iterations. Neither do itl4=30 or newtrunc at
  reltol 2e-3, so the rejected steps are truncation-error rejections, not
  Newton failures. reltol sets both the truncation error and the Newton
  tolerance, and from 1e-3 to 2e-3 it removes about a quarter of the
  iterations.

Accuracy of the cuts
--------------------

Each candidate ran over the whole record on the same circuit as the old run
(its deck with the options changed, schematic, typical), and
``measure.channel`` read its output:

.. list-table::
   :header-rows: 1

   * - Settings
     - Gain (dB)
     - Rejection (dB)
     - I/Q gain error (dB)
     - Sideband (dB)
     - Iterations
     - CPU (min)
   * - gear, 10 ps cap, reltol 1e-3 (old)
     - 24.502
     - 63.69
     - 0.005
     - 47.84
     - 152,716
     - 21.1
   * - gear, no cap, reltol 1e-3
     - 24.462
     - 60.80
     - 0.009
     - 47.37
     - 128,528
     - 17.1
   * - gear, no cap, reltol 2e-3 (new)
     - 24.450
     - 64.30
     - 0.019
     - 51.03
     - 99,492
     - 13.2
   * - trap, no cap, reltol 1e-3
     - 24.515
     - 60.18
     - 0.004
     - 47.70
     - 99,781
     - 13.5
   * - trap, no cap, reltol 2e-3
     - 24.454
     - 62.28
     - 0.029
     - 52.12
     - 82,364
     - 11.1

The new settings move the gain by -0.052 dB and the rejection by +0.61 dB
against the old ones. The rejection of every setting scatters by about
3 dB, because the alias tone sits near 64 dB below the wanted tone, at 65 to
100 uV, and the difference between two settings in the alias bin is 8 to
45 uV of numerical error. The old settings are no reference in this
respect, and at a tighter reltol the run would take far longer. The I/Q gain
error and the sideband ratio also move with the settings, by 0.014 dB and
3.2 dB, far inside their rows (1 dB and 20 dB). Trapezoidal integration was
not taken, since it lost up to 3.5 dB of rejection at the same cost.

The impulse run takes the same cuts. On the same circuit (typical, the
sampler with the slot latch) the eight fitted taps moved by at most 0.06 of
their 16 units, the hold factor from 0.360 to 0.361 and the fit residue from
0.10% to 0.12%:

.. list-table::
   :header-rows: 1

   * - Settings
     - c0
     - c1
     - c2
     - c3
     - c4
     - c5
     - c6
     - c7
   * - old
     - +1.064
     - -1.970
     - +2.950
     - -3.955
     - +2.886
     - -2.144
     - +0.889
     - -0.143
   * - new
     - +1.045
     - -2.012
     - +2.888
     - -4.003
     - +2.846
     - -2.172
     - +0.855
     - -0.179

The settle run keeps its 5 ps cap and reltol 1e-4, because its figure is a
residue of 1% of a step read at the end of each window, and it takes only
about two minutes.

Power run
---------

The power run simulates the whole channel with the synthesised sequencer on
the kit's standard-cell transistors. Reset is released at 1.9 ns, the rings run
from about 6.5 ns (four clk2 cycles later, as in the logic bench), and the
supply power is averaged over two bank cycles (27.66 ns) from 8 ns, so the
run stops at 36 ns instead of 70 ns. It takes the channel run's settings.

The same window checks the sequencer. Each of the 42 phases must rise through
0.45 V, where a select starts to conduct, exactly twice, once a bank cycle.
``power.select_count_error`` sums the missing and extra pulses over all
phases, so a phase stuck low or high reads 2 or more. ``power.select_overlap``
counts the times at which two selects of one sampling node start to conduct
together. Both are project rows with a maximum of 0.

.. list-table::
   :header-rows: 1

   * - Figure (schematic, typical)
     - Value
   * - power.supply_mw
     - 6.22
   * - power.select_count_error
     - 0
   * - power.select_overlap
     - 0

The old 70 ns run gave 6.13 mW over 10 to 70 ns, and the new run before the
balancing gates on the Q drivers 6.17 mW. A copy of the run with the
sequencer's phase_i5 output left open and the driver's input tied low gave a
count error of 2 and still no overlap, and its supply power, 6.15 mW, would
have passed the power row.

CPU time of each run
--------------------

All runs are schematic. The sampler in the last two channel rows carries the
slot latch and its balancing gates, and the sequencer inputs their pin load.
The two corners of that run shared one ``signoff sim`` call, so their CPU
times are its user time split in the ratio of ngspice's analysis times.

.. list-table::
   :header-rows: 1

   * - Run
     - Settings
     - CPU (min)
   * - channel, typical, old deck
     - gear, 10 ps cap, reltol 1e-3
     - 21.1
   * - channel, typical, new deck, latch without balancing gates
     - gear, no cap, reltol 2e-3
     - 14.3
   * - channel, typical, new deck
     - gear, no cap, reltol 2e-3
     - 13.9
   * - channel, slow_cold, new deck
     - gear, no cap, reltol 2e-3
     - 12.6
   * - power, typical, 36 ns
     - gear, no cap, reltol 2e-3
     - 6.6
   * - impulse, typical, 240 ns
     - gear, no cap, reltol 2e-3
     - 9.8
   * - impulse, typical, 240 ns
     - gear, 10 ps cap, reltol 1e-3
     - 13.8
   * - settle, typical, lo_qp 100 ps late
     - gear, 5 ps cap, reltol 1e-4
     - 2.3

The channel run misses its budget of 10 minutes by about four, before the
drawn bank adds its capacitance. The points that remain are set by the
breakpoints of the 30 ps LO edges and of the phase edges, each followed by a
few short steps, and each point takes about four Newton iterations of 8 ms.
No option tried removes another third without the loss of rejection that
trapezoidal integration showed. The power run meets its budget.

Sign-off run on the schematic bank
----------------------------------

The sign-off run of ``.ci/run`` on an 8-core machine (fresh clone, empty
HOME) took 36.1 minutes of wall time in all, against the plan's 30. The
drawn bank's configuration took about 5 minutes of it and passed. In the
channel configuration the nine channel runs started together with two more
channel simulations of ``make crossed`` beside them, so ten ran at once for
most of the run. ngspice's total analysis time of each run:

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - channel, typical
     - 16.8
   * - channel, slow_cold
     - 15.7
   * - channel, slow_hot
     - 14.6
   * - channel, fast_cold
     - 16.9
   * - channel, fast_hot
     - 15.7
   * - channel, four mismatch samples at typical
     - 16.4 to 17.0
   * - power, typical
     - 7.0
   * - settle, slow_cold
     - 1.6

Every channel run misses the budget of 10 minutes, and the whole run misses
30 minutes; both stand on ``signoff/pending``. The channel on the extracted
bank took 19.6 minutes at typical (``doc/layout.rst``).

Extracted bank
--------------

Since the channel configuration gives ``sinc_core`` its layout, the channel,
settle and power runs carry the extraction's 2,249 wiring capacitors a path,
and the transient decks select KLU (``doc/notes/bank_settle_ic.rst``). Alone
at typical the channel run took 15.8 minutes (22,731 accepted and 5,550
rejected time points, 80% of the time in device evaluation), the power run
6.1 minutes and the impulse run 11.0 minutes (``signoff sim`` at typical,
with four to six other simulations on the machine).

``make test`` runs both sign-offs side by side, and the channel's with 12 jobs,
so that its nine channel runs and the power run all start at once instead of
one channel run waiting for a core. In the sign-off run of ``.ci/run`` on the
extracted bank the whole CI took 22.7 minutes of wall time on 8 cores, with
these total analysis times (twelve simulations sharing the cores at first):

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - channel, typical
     - 20.3
   * - channel, slow_cold
     - 19.8
   * - channel, slow_hot
     - 19.1
   * - channel, fast_cold
     - 21.3
   * - channel, fast_hot
     - 19.1
   * - channel, four mismatch samples at typical
     - 20.0 to 20.5
   * - power, typical
     - 9.0
   * - settle, slow_cold
     - 3.4

A second run of ``.ci/run`` on the commit with the final documents (the same
circuits and benches, and the same figures) took 19.9 minutes of wall time,
with 16.6 to 18.5 minutes for each channel run, 7.9 for power and 2.8 for
settle. A third, on the commit that moved the solver options into the start
include, took 22.4 minutes, with 18.6 to 21.0 minutes for each channel run,
8.7 for power and 3.4 for settle, and again the same figures. The whole CI
meets its 30 minutes. Every channel run misses its 10
minutes and stands on ``signoff/pending``.

Run time on an AMD EPYC machine
-------------------------------

The figures above were taken on an earlier 8-core machine. The machine that
ran the sign-off with the model, the routed sequencer and the third bank
drawing (8 cores of an AMD EPYC) runs the same channel deck about four times
faster: 3.3 to 4.2 minutes of CPU alone at typical, with about 105,000 Newton
iterations at 2 ms each. Two sign-off runs of ``.ci/run`` from fresh clones
with an empty HOME, on the same circuits and benches and with the same
figures, took 11.2 and 12.5 minutes of wall time and 65.3 and 74.5
CPU-minutes in all (``/usr/bin/time``, user and system time over every
process), against the budgets of 30 minutes and 180 CPU-minutes. In the
second, the last before this record, the spec check of
``signoff/rio_sinc.toml`` and its faults took most of the time, and ngspice's
total analysis time of each long run, with up to twelve simulations sharing
the cores, was:

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - channel, typical
     - 7.7
   * - channel, slow_cold
     - 7.6
   * - channel, slow_hot
     - 7.4
   * - channel, fast_cold
     - 8.5
   * - channel, fast_hot
     - 7.7
   * - channel, four mismatch samples at typical
     - 7.4 to 7.8
   * - power, typical
     - 6.4
   * - settle, slow_cold
     - 1.5

In the first run the same runs took 5.9 to 7.1 minutes (channel), 5.1 (power)
and 1.1 (settle).

Each channel run now meets its budget of 10 minutes, and the power run its
10. The channel runs with the routed sequencer's grouped delays took 8% more
accepted time points and 2% more Newton iterations than with the zero-delay
RTL at slow_hot (``doc/notes/routed_delays_channel.rst``). The channel's post
script adds about 20 s of CPU for the model and its block simulations, the
model bench takes about a minute of CPU a corner (52 to 59 s in ``signoff
sim`` runs at each corner), the flow about 30 s of wall time on 2 cores, and
the bank bench about 50 s a corner with its model.

Run time on an Intel Xeon machine
---------------------------------

The sign-off with the compensated CMFB loop ran on 8 cores of an Intel Xeon
at 2.0 GHz, which takes about three times as long as the AMD EPYC machine for
each Newton iteration (5 ms). Alone, the channel run at fast_cold took 12.6
minutes of CPU with the compensation capacitor and 13.0 minutes without it
(``signoff sim ... channel --corner fast_cold``, 120,612 Newton iterations
with it), the model bench 2.7 minutes at typical and the flow bench 1.6
minutes of wall time. ``make test`` took 29.7 minutes of wall time and 173.0
CPU-minutes (``/usr/bin/time``), with one scratch channel simulation beside
it for its first 15 minutes. ngspice's total analysis time of each long run,
with up to twelve simulations sharing the cores:

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - channel, typical
     - 19.4
   * - channel, slow_cold
     - 19.2
   * - channel, slow_hot
     - 18.3
   * - channel, fast_cold
     - 20.7
   * - channel, fast_hot
     - 19.3
   * - channel, four mismatch samples at typical
     - 19.0 to 19.6
   * - power, typical
     - 14.1
   * - settle, slow_cold
     - 3.5

A run of ``.ci/run`` from a fresh clone with an empty HOME then took 28.8
minutes of wall time and 177.0 CPU-minutes, installs included, with the same
figures.

On this machine the channel runs miss their budget of 10 minutes, the power
run its 10 and the model bench its 2 minutes a corner, and they stand on
``signoff/pending``. The whole CI meets 30 minutes and 180 CPU-minutes with
little to spare.
