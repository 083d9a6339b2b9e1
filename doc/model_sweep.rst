.. written by python3 -m measure.model sweep-doc (make model); edit the generator, not this file

Model sweep
===========

The real-number model's response from 0 to 2 GHz on the 3.39 MHz grid, from signoff sim signoff/rio_sinc.toml model --corner typical. The model
takes its parameters from block simulations at the corner on the extracted sinc_core, and gives each
tone's output in its own bin against the 437.31 MHz in-channel tone. The plot is
``doc/model_sweep.png``.

The worst decimation alias that lands in bin 1 or 2 is 70.6 dB below the in-channel
tone, at 223.74 MHz. The odd harmonics of Fc are mixed down like Fc itself, so only the input match
and the integration window reject them.

.. list-table::
   :header-rows: 1

   * - Input (MHz)
     - Bin
     - Kind
     - Rejection, I (dB)
     - Rejection, Q (dB)
   * - 3.39
     - 1
     - alias
     - 112.8
     - 127.1
   * - 6.78
     - 2
     - alias
     - 127.9
     - 107.2
   * - 220.35
     - 1
     - alias
     - 72.2
     - 71.5
   * - 223.74
     - 2
     - alias
     - 70.8
     - 70.6
   * - 654.27
     - 1
     - alias
     - 79.8
     - 80.6
   * - 657.66
     - 2
     - alias
     - 80.8
     - 81.6
   * - 871.23
     - 1
     - alias
     - 116.9
     - 102.9
   * - 874.62
     - 2
     - alias
     - 103.4
     - 124.3
   * - 1088.19
     - 1
     - alias
     - 94.7
     - 95.3
   * - 1091.58
     - 2
     - alias
     - 93.7
     - 93.9
   * - 1305.15
     - 1
     - harmonic
     - 36.8
     - 36.8
   * - 1522.11
     - 1
     - alias
     - 111.8
     - 111.0
   * - 1525.50
     - 2
     - alias
     - 113.1
     - 112.2
   * - 1739.07
     - 1
     - alias
     - 161.4
     - 174.9
   * - 1742.46
     - 2
     - alias
     - 176.1
     - 155.9
   * - 1956.03
     - 1
     - alias
     - 116.9
     - 116.2
   * - 1959.42
     - 2
     - alias
     - 115.4
     - 115.2
