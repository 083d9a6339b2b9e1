Real-number model
=================

The real-number model of the channel is ``model/rio_sinc_model.sv``, run in
Icarus Verilog (``iverilog -g2012``, ``vvp``). It follows the charge through
the sampling network one LO quarter at a time, with the node voltages as
small-signal phasors about the common mode, one input tone at a time. The
sequencer is ``rtl/sequencer.sv`` itself, clocked by the model's clk2 and
lo_half as the sampler makes them, with reset released at 5.3 ns as in the
benches, so reads and resets follow the RTL's table.

In each quarter the switches that the LO and the sequencer close join nodes
into super-nodes, and a reset ties its super-node to vcm (AC ground). Charge is
shared at the start of the quarter: each node keeps the charge it held against
every capacitor on it, couplings included, and each super-node's voltage
follows from the inverse of the capacitance matrix of its coupled group.
During the quarter the source charges the network. In the channel the source
is the LNTA's short-circuit current behind its output admittance; in bank mode
it is the bank bench's held samples behind their source resistors. The
source's super-nodes relax through the modes of ``du/dt = -K G u + K s``
(K the elastance seen at those super-nodes, G the source conductance), which
is solved exactly over the quarter, and the other nodes follow by capacitive
division.

In bank mode the switches of each phase turn on and off a measured time after
the RTL's clk2 edge, so a quarter is split into segments wherever such an
instant falls inside it, and each segment is solved as a quarter is. The
integrate switches are conductances there, not joins: a closed select adds
its on-conductance between the sampling line and its group to G, so the cell
settles through the switch in series with the source resistor. Reads and
resets stay ideal joins, because they settle within their phases. At
slow_cold a read switch conducts about 2 mS a unit, so a group settles onto
the output with about 70 ps against about 1 ns of read, and a reset leaves
about 6e-4 of a group's voltage, which its next integration removes (estimates
from the switches' DC conductance). In the channel no delay is given,
every segment is a whole quarter, and the LO ends each integration window. The output is the differential filter output at the end of the
quarter in which the bench samples it, and Python takes the same FFT of it as
the bench (``measure.spectrum``).

Parameters
----------

Every parameter comes from block simulations at the corner of the run that
asks for it, on that run's netlists (``$SIGNOFF_NETLIST``) and model lines
(``$SIGNOFF_HEADER``), by ``measure/blocks.py``. The channel's post script and
the model bench call the same code, and neither keeps results for the other.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - Short-circuit current of each LNTA output per volt of differential emf, 3.39 MHz to 2 GHz
     - AC of the match, bias and LNTA, outputs held at their operating point by 0 V sources into 1 F
   * - LNTA output admittance (conductance and capacitance, each side and between the sides)
     - the same AC with 1 V on one output, taken at Fc
   * - Every capacitor on dec, the history plates, the sampling nodes, the group nodes and the outputs,
       couplings included, cap_cmim at the corner
     - the sampler's and the extracted bank's netlists, each cap_cmim size measured by AC at the corner
   * - Capacitance of the switches on each of those nodes
     - one AC run of the sampler (every LO input low) and of the bank (every phase low), every signal node
       at its operating point and driven at once, less the netlist's own capacitors on it
   * - Switches: which nodes each one joins, and what closes it
     - the netlists: the transistors that the LO drivers gate in the sampler, and those on each phase in the bank
   * - Source resistance of the bank bench
     - AC of its rppd at the corner
   * - On-conductance of each integrate switch, and the gate voltage at which each phase's switches
       conduct half of it (bank mode)
     - DC of one switch of each size, drain and source at vcm (vdd/4) with 1 mV across, gate swept to vdd
   * - Delay from the clk2 edge to each phase's switches turning on and off (bank mode)
     - transient of the I ring's routed delays (``benches/sequencer_delays.inc`` at the corner's vdd), bridges
       and phase drivers (``spice/sinc_drivers.spice``) into the extracted bank, clk2 through 50 ohm as in
       the benches; each instant is the phase line crossing the half-conductance level above

The LNTA's output admittance is taken at Fc and held over all frequencies.
At typical its differential part is 0.835 mS and 371 fF a side at Fc and
0.827 mS and 323 fF at the alias tone.

Runs
----

.. list-table::
   :header-rows: 1

   * - Caller
     - What the model runs
     - Figures
   * - ``channel`` post script (``python3 -m measure.model channel``)
     - both tones of the channel run, its record
     - ``model_gain_db``, ``model_rejection_db``, ``model_error_db`` (row ``model_agreement``)
   * - bench ``model`` (``python3 -m measure.model bench``)
     - both tones, the 0 to 2 GHz sweep, 1000 Monte Carlo samples
     - ``gain_db``, ``rejection_db``, ``mc_worst_rejection_db`` (rows ``model_gain``, ``model_mc_rejection``,
       ``model_alias_bands``), ``alias_band_rejection_db``
   * - ``bank`` post script (``python3 -m measure.model bank``)
     - the extracted bank alone with the bank bench's drive and record
     - ``model_rejection_db``, ``model_error_db`` (row ``bank_model_agreement`` of ``signoff/sinc_core.toml``)

The sweep and the Monte Carlo use the steady state. A covector is run back
from the last three held outputs of the record (one for each bank) over 240
quarters, through the transpose of every charge sharing and drive. Its weight
on each quarter's forced change gives the output for a source at any
frequency, and the model checks that this rebuilds the time-domain output of
both tones within 1e-4 before it writes anything. The bench writes
``model_sweep.txt`` and ``model_sweep.png`` into its run folder, and
``make model`` copies them into ``doc/model_sweep.rst`` and
``doc/model_sweep.png``.

``model_alias_bands`` is the worst tone from 0 to 2 GHz that lands in bin 1 or
2 of the record, against the in-channel tone, less the tones within two steps
of Fc and of its odd harmonics. The 2Fc sampling mixes the odd harmonics down
like Fc, so only the match and the integration window reject them (36.8 dB at
1305 MHz at typical).

Monte Carlo
-----------

Each half unit of both banks, each history unit and each Cdec is drawn from
the kit's mismatch, read from ``capacitors_mod_mismatch.lib`` of the corner's
capacitor models: a relative sigma of 0.01 over the square root of the area in
um² (0.175% for a 50 fF half). The seed is fixed. The model holds the
sensitivity of the record's wanted and alias bins to every capacitor, so a
sample is the nominal bins moved by its capacitors' errors, and its rejection
is the worse of the two paths, as the channel bench takes it. A capacitor that
is off by dC draws dC times its voltage step at every charge sharing, and
through the modes of the source during each quarter. The sensitivities agree
with runs of the whole model with one capacitor changed within 1% for group
units, history units and Cdec (``tests/test_model.py`` checks group units on
the ideal network; the channel's were checked by hand at typical).

Results
-------

The model's figures, from ``signoff sim signoff/rio_sinc.toml model --corner
NAME`` on the extracted bank, and the agreement with the transistors from the
channel runs named. Each model run took 55 to 59 s of CPU.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Model conversion gain (dB)
     - 20.92
     - 20.44
     - 19.26
     - 21.69
     - 20.82
   * - Model alias rejection at 657.66 MHz (dB)
     - 68.76
     - 69.51
     - 69.32
     - 67.79
     - 67.32
   * - Monte Carlo worst of 1000 (dB)
     - 68.64
     - 69.39
     - 69.19
     - 67.68
     - 67.21
   * - Worst alias from 0 to 2 GHz (dB, at 223.74 MHz)
     - 52.13
     - 53.46
     - 52.75
     - 50.44
     - 49.01
   * - model_error_db against the channel run (dB)
     - 0.12
     -
     - 0.05
     -
     -

The typical agreement was computed by the channel post script by hand on the
run folder of ``signoff sim signoff/rio_sinc.toml channel --corner typical
--samples 0`` (transistors 21.04 dB), and the slow_hot one by that run's own
post script (transistors 19.32 dB, model 19.26 dB). The other corners' channel
runs were not made with the model.

In bank mode, on the extracted third drawing of the bank, the model and the
bank bench read (``signoff sim signoff/sinc_core.toml bank --corner NAME``):

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - Bank bench alias rejection (dB)
     - 55.72
     - 58.88
     - 58.78
     - 54.81
     - 54.79
   * - Model with switch timing and on-conductance (dB)
     - 55.97
     - 57.06
     - 57.09
     - 55.06
     - 55.11
   * - model_error_db
     - 0.25
     - 1.83
     - 1.68
     - 0.25
     - 0.32

Each run took 47 to 51 s of CPU, of which the model's block simulations and
run take about 18 s. Without the switch timing the model read 54.96, 55.47,
55.52, 54.37 and 54.42 dB. The history is in the note on switch timing in the
bank-mode model.

Mismatch moves the model's notch by about 0.1 dB. The drawn bank's wiring
already leaks the alias at the level that unit mismatch of 0.12% would, so
the systematic part dominates, and the Monte Carlo's worst lies 0.1 to 0.13 dB
under the nominal at every corner.

The channel run at typical reads 61.92 dB of alias rejection against the
model's 68.76 dB. Its record holds, besides the two tones, a floor that scales
with the input: the bins that hold no tone (3 to 11) lie 65 to 97 dB under the
in-channel tone both at -40 dBm and in a run at -50 dBm per tone
(``signoff sim signoff/rio_sinc.toml channel --corner typical --samples 0
--at pin_dbm=-50``, 61.02 dB of rejection). It is not intermodulation, which
would fall by 20 dB against the tone, and the second harmonic of the
in-channel tone, which also lands in bin 2, would fall by 10 dB. The bench's
alias bin is therefore set near that floor, whose cause was not traced, and
the model's rejection is not compared with it. The model's gain agreed within
0.13 dB in the -50 dBm run as well.

The model leaves out charge injection, the channel capacitance of a closed
switch, the offsets that the phase lines couple onto the groups, and the
LNTA's and the switches' nonlinearity. In the channel its switches change
state at the LO quarter's boundary and have no resistance, because the LO
ends every integration window, so a phase that changes a little later moves
no charge. In bank mode the held sources keep driving a cell until its select
opens, about 1.05 ns after the clk2 edge at slow_cold, which the model follows
by the measured delays.
