.. written by python3 -m measure.model sweep-doc (make model); edit the generator, not this file

Model sweep
===========

The real-number model's response from 0 to 2 GHz on the 3.39 MHz grid, from signoff sim signoff/rio_sinc.toml model --corner typical. The model
takes its parameters from block simulations at the corner on the extracted sinc_core, and gives each
tone's output in its own bin against the 437.31 MHz in-channel tone. The plot is
``doc/model_sweep.png``.

The worst decimation alias that lands in bin 1 or 2 is 52.1 dB below the in-channel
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
     - 84.2
     - 87.1
   * - 6.78
     - 2
     - alias
     - 78.7
     - 81.7
   * - 220.35
     - 1
     - alias
     - 53.4
     - 54.0
   * - 223.74
     - 2
     - alias
     - 52.1
     - 52.6
   * - 654.27
     - 1
     - alias
     - 66.6
     - 65.3
   * - 657.66
     - 2
     - alias
     - 70.0
     - 68.3
   * - 871.23
     - 1
     - alias
     - 77.3
     - 74.2
   * - 874.62
     - 2
     - alias
     - 78.1
     - 74.9
   * - 1088.19
     - 1
     - alias
     - 78.1
     - 77.4
   * - 1091.58
     - 2
     - alias
     - 76.9
     - 76.4
   * - 1305.15
     - 1
     - harmonic
     - 36.8
     - 36.8
   * - 1522.11
     - 1
     - alias
     - 96.0
     - 97.2
   * - 1525.50
     - 2
     - alias
     - 99.8
     - 101.8
   * - 1739.07
     - 1
     - alias
     - 121.6
     - 118.1
   * - 1742.46
     - 2
     - alias
     - 120.8
     - 117.8
   * - 1956.03
     - 1
     - alias
     - 97.9
     - 98.4
   * - 1959.42
     - 2
     - alias
     - 96.7
     - 97.1
