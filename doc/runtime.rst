Run time
========

The whole-channel transient holds about 540 PSP transistors and 230 MIM
instances with the sequencer in d_cosim, over 345.5 ns at a maximum step of
10 ps. The first sign-off run of ``.ci/run`` on an 8-core machine took these wall
times for each ngspice run, every one on one thread
with eight or nine runs side by side:

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - channel, typical
     - 21.4
   * - channel, slow_cold
     - 20.7
   * - channel, slow_hot
     - 20.5
   * - channel, fast_cold
     - 22.3
   * - channel, fast_hot
     - 21.7
   * - channel, four mismatch samples at typical
     - 19.9 to 21.6
   * - power, 70 ns with the synthesised sequencer on standard cells
     - 20.5
   * - settle, slow_cold
     - 1.2

The spec check took 42 minutes and the whole of ``.ci/run`` 42.5 minutes. A
second run of ``.ci/run``, with two more channel simulations beside it on the
same machine, took 22.8 to 26.1 minutes a channel run and 47.3 minutes in all.
Both miss the plan, which allowed 8 minutes for a channel run and 30 minutes
for the sign-off. Nearly all of a channel run is device evaluation: about
7 ms for each Newton iteration, three iterations for each of about 45,000 time
points that the LO and phase edges force. ngspice cuts the transient
tolerance to 1 wherever XSPICE devices are present, which nearly doubled the
time points; the decks set ``xtrtol=7`` to keep the analog default.
