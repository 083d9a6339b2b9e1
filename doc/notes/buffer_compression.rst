Output buffer headroom at 1 dB compression
==========================================

The compression sweep puts the 1 dB compression point at -27.1 dBm per tone at
slow_cold and -24.4 dBm at typical. A channel run at slow_cold with both tones
at -27 dBm (``signoff sim signoff/rio_sinc.toml channel --corner slow_cold
--at pin_dbm=-27 --samples 0``, schematic bank) printed ``buffer_margin_v`` of
0.089 V, short of the 0.1 V floor. In that run the filter outputs average
0.15 V and reach 0.35 V in the read windows, where the margin is least.

Cause
-----

The margin is vdd - out - vdsat of the current source, and the output sits one
follower |vgs| above the filter output. At slow_cold the 96 um follower carried
98 uA (1 uA/um) at a |vgs| of 0.53 V, and the source's vdsat was 0.116 V.

The source's vdsat follows vbp alone. A DC sweep on the buffer bench gave
0.116 V at slow_cold for both a 64 um and a 128 um source, so a wider source
only adds current. A lower vbp overdrive would need a wider Xmp_bp, but the
start-up bench reads the reference through a copy of that 32 um diode, and a
64 um diode would halve the copy to about 21 uA at typical, under its 25 uA
floor. The headroom must therefore come from the follower. Its |vgs| falls by
about 22 mV at slow_cold and 30 mV at typical for each halving of its current
density.

Buffer bench
------------

``benches/buffer.sp`` drives four buffers from the bias block, each loaded by
a 0.3 pF ADC capacitor. The filter outputs are held for each 4.609 ns sample
and reach the buffers through 100 ohm and the 0.86 pF of the bank's hold and
wiring. First the I pair takes a full-scale differential step either way, and
then all four carry a 3.39 MHz tone in quadrature. The bench prints the least
margin over the tones, the time for the differential step to settle within
0.1%, the current of each buffer and the power of all four.

The stimulus at slow_cold (filt_cm 0.15 V, swing 0.2 V) is taken from the
channel run above. At typical the swing (0.28 V) is the slow_cold swing scaled
by the tone amplitude at -24.4 dBm, and filt_cm (0.21 V) puts the top at
0.49 V, where the old sizing gives about the 0.128 V of the compression sweep. With
the old sizing the bench reads 0.093 V at slow_cold against 0.089 V in the
channel.

The bench has no row in the sign-off configuration. It runs in ngspice from the
project root behind the corner header of a ``signoff sim`` run (the model
``.lib`` lines, ``.option``, ``.temp`` and ``.param vdd``), with
``SPICE_USERINIT_DIR`` set to the ``spice`` folder that run writes.

Attempts
--------

All figures are from the buffer bench on the schematic. The input capacitance
is that of one buffer at 10 MHz and typical, and the power is that of the four buffers at
typical.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Source (um, ratio to vbp diode)
     - Follower (um)
     - Margin slow_cold (V)
     - Margin typical (V)
     - 0.1% settling slow_cold / typical (ns)
     - Power (mW)
     - Input capacitance (fF)
   * - old
     - 128, 4:1
     - 96
     - 0.093
     - 0.130
     - 2.29 / 1.87
     - 0.77
     - 38
   * - attempt 1
     - 128, 4:1
     - 192
     - 0.115
     - 0.161
     - 2.30 / 1.87
     - 0.78
     - 75
   * - attempt 2
     - 64, 2:1
     - 192
     - 0.136
     - 0.190
     - 4.25 / 3.45
     - 0.39
     - 74
   * - attempt 3
     - 96, 3:1
     - 384
     - 0.144
     - 0.200
     - 3.18 / 2.59
     - 0.59
     - 148

Attempt 1 clears 0.1 V but leaves little margin. Attempt 2 reaches 0.136 V, but
at half the current the rising output slews for most of the sample, and the
step settles only 0.36 ns before the next one at slow_cold. It was not kept.
Attempt 3 quarters the follower density at three quarters of the current and
keeps more than 1.4 ns of the sample spare.

Fix
---

Each buffer has a 96 um source (three units of the vbp diode, 122 uA at
typical) and a 384 um follower. Xmp_bp and the reference current are
unchanged. The extra 110 fF at each filter output is small beside the 0.8 pF
hold. With the slow_cold stimulus the bench also reads 0.171 V at slow_hot,
where the old sizing gives 0.081 V, and 0.50 and 0.51 V at fast_cold and
fast_hot. The outputs' common mode falls with the follower |vgs|, by 52 mV at
slow_cold and 72 mV at typical.

Channel runs on the schematic bank, the old sizing at typical from the sign-off
run:

.. list-table::
   :header-rows: 1

   * - Run
     - Sizing
     - Gain (dB)
     - Rejection (dB)
     - ``buffer_margin_v`` (V)
   * - slow_cold, -27 dBm
     - old
     - 20.99
     - 48.74
     - 0.089
   * - slow_cold, -27 dBm
     - new
     - 21.00
     - 48.63
     - 0.136
   * - typical, -40 dBm
     - old
     - 22.23
     - 59.78
     - 0.292
   * - typical, -40 dBm
     - new
     - 22.28
     - 61.25
     - 0.358

The new runs were ``signoff sim signoff/rio_sinc.toml channel --corner
slow_cold --at pin_dbm=-27 --samples 0`` and ``signoff sim
signoff/rio_sinc.toml channel --corner typical --samples 0``.

These channel runs started the sampling network near 0 V, and their filter
outputs sat below their steady common mode (see the note on the common mode at
the start of the channel run), which made the margins read high. With the
network started at vcm, on the extracted bank, ``make compression`` put the
1 dB compression point at -28.8 dBm per tone at slow_cold and read 0.114 V of
margin there, and 0.189 V at -24.4 dBm at typical (``doc/compression.rst``),
so the floor is still met.
