Design review
=============

The architecture was reviewed before any circuit was drawn, by working
concrete cases through the plan by hand: headroom, range, stability and
start-up at the worst corner, the sequencer's sequences and the run time of
the longest simulation. Findings R1 to R9 were fixed in the plan before
design started. Cases C1 to C3 came from a second reading of the plan and
were fixed in the design.
Findings R10 to R20 came from a review of the revised plan and of the first
transistor-level channel, and were fixed in the design that followed.
Findings R21 to R31 came from a review of the second landing and of the plan
for the model, the routed sequencer and the redrawn bank. R32 came from a
simulation of the CMFB loop with the sampler itself as its load. Each row
names the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With the I- pair crossed onto the same node as I+, the odd cells hold
       demodulated samples and straight reads sum to zero in channel; with
       both pairs straight and only the history capacitor crossed, the
       shared node is never rotated and costs about 9 dB of gain.
     - Two nodes per path: the I+ pair feeds node 0 straight (cells 0 and 2),
       the I- pair feeds node 1 crossed (cells 1 and 3), every unit is read
       straight, and the history capacitor is rotated with its own switches.
     - ``channel`` at typical (row ``function_typical``); the impulse
       response run ``make impulse`` prints the seven coefficients referred
       to dec (``doc/impulse_response.rst``).
   * - R2
     - serious
     - With one node per path a select must change inside a 576 ps window;
       clock buffer, flip-flop and driver delays leave the old select on
       into the next window and the history capacitor wipes the held sample.
     - A select is set one slot early and cleared by the edge that closes its
       window, so each node has 576 ps of break-before-make and 1.15 ns to
       turn on.
     - ``power`` prints ``select_overlap`` with the synthesised sequencer on
       transistors (project row ``select_overlap``); the ``flow`` bench's
       slack rows and its break-before-make row at each Liberty corner.
   * - R3
     - serious
     - An asynchronous reset release or a runt clock leaves two tokens or
       none in a one-hot ring, and a plain ring keeps the fault.
     - Reset is released synchronously to each ring's own edge, and stage 0
       loads the NOR of stages 0 to 10, so a ring repairs itself within one
       revolution.
     - ``logic`` (rows ``logic_bench`` and ``logic_reset``) forces a double
       token, a lost token and reset releases at every clk2 phase, and
       prints the cycles to recover.
   * - R4
     - serious
     - With the parasitic capacitance at dec and at the LNTA output, the gain
       is about 5.5 dB below the ideal charge-sampling figure, and a model
       built from gm, Ro and unit capacitances alone reads 4.6 dB high.
     - The parasitic term is budgeted at -5.5 dB, and the model takes the
       parasitic capacitances from block simulations at each corner.
     - ``model_agreement`` at every corner, from the model run in the
       channel's post script on its own corner's block simulations.
   * - R5
     - serious
     - A 400 ns whole-channel run with 30 ps edges needs 10 to 15 minutes,
       and a separate agreement bench would repeat it five times.
     - 50 ns of settling, a 295 ns record, one channel run a corner that also
       feeds the model.
     - The CPU time of each channel run is recorded with the run
       (``doc/runtime.rst``).
   * - R6
     - minor
     - At slow_cold a switch conducts only near the top of the gate swing;
       with a 100 ps time constant the residue is 0.6% of a step.
     - Size the history switch, sampling pair and select for at most 80 ps
       with the real driver edges.
     - ``settle`` at slow_cold (row ``settling``), on the extracted bank.
   * - R7
     - minor
     - The follower's current source has about 0.1 V left at slow_cold and
       leaves saturation on positive peaks.
     - The current source keeps at least 0.1 V above saturation at slow_cold
       with a full-scale output.
     - ``channel`` prints ``buffer_margin_v`` at every corner.
   * - R8
     - minor
     - At slow_cold a -20 dBm in-band tone opens the switches on its peaks;
       compression starts near -25 dBm and no row covers it.
     - The datasheet states the input level at 1 dB compression.
     - ``make compression`` (``doc/compression.rst``).
   * - R9
     - minor
     - The power breakdown added to 7.0 mW while the table said 7.5 mW.
     - Corrected to 7.0 mW.
     - ``power`` (row ``power``).
   * - C1
     - serious
     - The rings see only clk2, which looks the same in I+ and I- windows;
       a reset release one clk2 cycle late, or a repair at the wrong stage,
       puts slot 0 on an I- window for good, and the I and Q rings could
       start out of step.
     - The sequencer takes ``lo_half`` (high during I+ and Q+), sampled at
       the falling clk2 edge where it is stable; stage 0 loads only in an
       I+ slot, and the Q ring is started from the I ring.
     - ``logic`` releases reset and removes tokens in both slot parities.
   * - C2
     - serious
     - No row runs the filter with the sequencer's real delays; the channel
       rows could all pass on zero-delay RTL.
     - The channel run at slow_hot and fast_cold with the routed
       sequencer's clk2-to-phase delays of that corner.
     - ``channel`` at every corner with the routed delays of its Liberty
       corner (``benches/sequencer_delays.inc``, row
       ``routed_delays_current``); the ``power`` run at typical uses the
       synthesised sequencer on transistors.
   * - C3
     - serious
     - The Q path could be dead or inverted while an FFT of I meets every
       row.
     - The channel run evaluates both paths; ``gain_db`` and
       ``rejection_db`` are the lower of I and Q.
     - ``channel``: project rows ``iq_gain_error`` (at most 1 dB) and
       ``quadrature`` (wanted sideband at least 20 dB above the image).
   * - R10
     - serious
     - The only resistive load of the LNTA was its 40 kohm sense string, so
       the gain went as gm (Ro || Rsc). Hot, Ro a side fell to 0.8 kohm and
       the locked corners pair high R with high C, which spread the gain
       8.47 dB.
     - A centre-tapped rppd load RL of two units of the reference
       resistor, near 2 Rsc, so the gain goes as gm RL; a cascoded
       reference with gm R held within 1 dB; output CM held within 50 mV.
     - ``lnta_terms`` prints each spread term at every corner (project row
       ``lnta_cm_error``); the goal ``gain_spread_db`` over the five
       channel runs.
   * - R11
     - serious
     - A bank bench with the in-channel tone 3.39 MHz above Fc in a
       32-sample record puts it half a bin off, so a perfect bank reads
       about 4 dB of rejection.
     - The bank bench's in-channel tone sits 13.56 MHz above Fc (bin 2) and
       the alias in bin 1.
     - ``bank`` in ``signoff/sinc_core.toml`` (row
       ``bank_alias_rejection``) at the five corners.
   * - R12
     - serious
     - Capacitance-only extraction has no gradient and LVS merges parallel
       units, so neither catches units exchanged between cells or a layout
       that is not common-centroid.
     - A figure from the drawn unit positions gives each group's centroid
       offset from the whole array's; the planted layout fault is caught
       for that reason.
     - ``centroid`` in ``signoff/sinc_core.toml`` (project row
       ``unit_centroid``) and the fault ``unmirrored_column``.
   * - R13
     - serious
     - With RL's centre tap as the sense point the NMOS CMFB pair's gates
       fall by 135 mV at slow_cold and its tail leaves saturation.
     - The centre tap is level-shifted by a 10 kohm and 30 kohm divider to
       vdd, with 0.3 pF across the lower leg for phase margin.
     - ``stability`` prints ``tail_margin_v`` with the phase margin at
       every corner (row ``loop_stability``).
   * - R14
     - minor
     - RL drains about one cell charge a window, which moves the history
       IIR's pole and costs about 6 dB of alias rejection against the
       first budget.
     - Budget restated at about 61 dB; the model takes RL's charge per
       window.
     - ``channel`` (row ``alias_rejection``); ``model_agreement`` at every
       corner.
   * - R15
     - serious
     - The start-up bench ramped the supply from zero, where the beta
       multiplier starts through subthreshold conduction, and judged against
       its own operating point, so a missing start-up device passed.
     - The bench starts from the stuck state with the supply up, judges the
       copied reference current against a fixed 25 to 100 uA window and
       prints the start-up node's final level.
     - ``startup`` (row ``bias_startup``) at every corner.
   * - R16
     - minor
     - ``select_overlap`` counted the most selects on one node minus one, so
       a phase stuck low still read 0 and the power row passed.
     - The power bench counts every phase's select pulses over two bank
       cycles and each overlap start.
     - ``power``: project rows ``select_count`` and ``select_overlap``.
   * - R17
     - serious
     - The LNTA's AC benches loaded it with 3 pF to ground and 200 kohm to
       vcm, while the sampler is about 1.3 kohm a side in band with a
       floating history capacitor.
     - A stated linear equivalent of the sampler (``benches/sampler_lti.inc``)
       loads the LNTA in its in-band benches, and the CMFB loop sees the
       sampler itself (R32).
     - ``noise``, ``match``, ``iip3`` and ``lnta_terms``.
   * - R18
     - serious
     - The buffers' margin was read at -40 dBm; near compression the output
       swings about 0.26 V a side and the current source at slow_cold
       enters triode.
     - The margin is read at the input level of 1 dB compression at
       slow_cold.
     - ``make compression`` (``doc/compression.rst``).
   * - R19
     - serious
     - The slot marker lo_ip OR lo_qp was sampled at the instant lo_ip
       hands over to lo_qp; with lo_qp 100 ps late stage 0 never loaded.
     - The marker comes from a latch set by lo_ip and cleared by lo_in; the
       sequencer's inputs carry their pin capacitance.
     - ``logic`` with each LO phase skewed by 100 ps; ``make skew`` at
       every corner with lo_qp 100 ps early and late
       (``doc/notes/slot_marker.rst``).
   * - R20
     - serious
     - The channel run took 21 minutes of CPU a corner and the power run
       20, so sign-off took 43 to 47 minutes.
     - The channel was profiled, the 10 ps step cap dropped and reltol set
       to 2e-3, with gain and rejection checked against the old settings;
       the power run averages two bank cycles.
     - CPU times in ``doc/runtime.rst``; the CI wall time of each landing.
   * - R21
     - serious
     - Pre-route timing of the first synthesised sequencer at the slow
       Liberty corner with 5% derate: -0.76 ns of recovery on the
       falling-edge flops from the rising-edge reset synchroniser, -0.04 ns
       through the load gate into stage 0.
     - A reset synchroniser for each clk2 edge with copied last stages; the
       load decision a cycle earlier from the trailing copies, into stage 0
       through a latch open while clk2 is high; leading stages that drive
       only the next stage and their copies.
     - Pre-route timing at slow: 0.086 ns setup flop to flop, 0.453 ns
       through the load latch, 0.180 ns recovery
       (``doc/notes/sequencer_timing.rst``). Routed: ``flow`` rows
       ``setup_slack_slow``, ``hold_slack_slow``, ``setup_slack_fast``,
       ``hold_slack_fast``, ``route_violations``.
   * - R22
     - serious
     - Every group node of the first drawing carried 42 to 92 fF to ground
       and 36 to 69 fF to other nets whatever its unit count, and the bank
       read 42.65 dB at fast_cold against 62.4 dB for the schematic bank.
     - A compact drawing with wiring in proportion to each group's units,
       grounded shields between lines of different samples, one switch of
       each kind a group, at most 0.1 mm² (``doc/layout.rst``).
     - ``bank`` at every corner (row ``bank_alias_rejection``);
       ``wiring`` prints every group node's capacitance (row
       ``wiring_rejection``); the area from ``signoff run``'s lvs check.
   * - R23
     - minor
     - The channel's multitone fit on the extraction put up to a quarter of
       the largest tap on samples newer than the read.
     - The fit's regressors were nearly dependent and shared one set of taps
       between the banks; it now fits each read against the groups that it
       joins and measures the newer weight from the held output's change
       after the read.
     - ``taps`` (single-sample drive) in ``signoff/sinc_core.toml``;
       ``make impulse`` (``doc/impulse_response.rst``).
   * - R24
     - minor
     - Every bench starts the floating sampling network at vcm, and no
       document gave the time to the first valid sample after power-on.
     - The datasheet estimates vcm's recovery from the divider's time
       constant and the charge of the first resets, and leaves the wake-up
       time unstated, since the LNTA's gate bias charges the match's 100 pF
       dc blocks through 50 kohm (5 us).
     - Datasheet, Wake-up (an estimate, not simulated).
   * - R25
     - serious
     - clk2 is not symmetric (high for 556 ps at slow_hot, period
       alternating 1137 and 1168 ps), and a select set late reaches 90%
       inside its window.
     - The SDC takes clk2's measured waveform with 20 ps of uncertainty, and
       a latest output bound from the window at the switch gate through the
       phase driver (0.86 ns after a rising edge at slow_hot).
     - ``clock`` at every corner; ``settle`` at slow_cold with the routed
       slow delays (0.62%).
   * - R26
     - serious
     - Under 5 fF of non-proportional wiring a group and 1 fF of coupling
       between two nodes can still give 35.7 dB with unlucky signs.
     - ``measure.wiring`` computes the bank's rejection from every extracted
       capacitance on the group nodes, couplings included, and the drawing
       aims at 52 dB by it.
     - ``wiring`` at every corner (row ``wiring_rejection``, at least
       52 dB).
   * - R27
     - serious
     - ``temper`` cannot be read in a deck's ``.if``, and per-output routed
       delays would scatter the phase edges into breakpoints of their own.
     - Delays grouped by ring, clk2 edge and output edge, chosen by
       ``{vdd}``, with the cells' own edges (``benches/sequencer_delays.inc``,
       written by the flow bench).
     - Channel CPU time at slow_hot and fast_cold against the last
       sign-off run; ``flow`` row ``routed_delays_current``.
   * - R28
     - serious
     - The model, its fault, the post-script block simulations and the flow
       could take CI past 180 CPU-minutes, beyond 120 minutes on a 2-core
       machine.
     - The flow runs beside the benches that do not need it, the model's
       fault is aimed at the model bench, and the post's block simulations
       take seconds.
     - CPU-minutes and wall time of ``.ci/run`` in each landing's record
       (``doc/runtime.rst``: 65.3 and 74.5 CPU-minutes and 11.2 and 12.5
       minutes of wall time on 8 cores in two sign-off runs with the model
       and the flow).
   * - R29
     - serious
     - A Monte Carlo of per-group taps alone would miss the coupling and
       wiring that set the drawn bank's notch, and gain agreement would not
       see misplaced weight.
     - The model takes every extracted capacitor on the group, sampling and
       output nodes, couplings included, and conserves charge on floating
       nodes; the bank's post script runs it in bank mode.
     - ``bank`` at every corner (project row ``bank_model_agreement``,
       within 2 dB; 1.83 dB at slow_cold at worst), with the model's bank
       mode following each phase's measured switch timing
       (``doc/notes/model_switch_timing.rst``).
   * - R30
     - minor
     - The switches add about 13 fF a unit to each group node, which no
       netlist capacitor holds, and the model would read 0.5 dB high.
     - Each group's switch capacitance comes from an AC probe of the
       extracted bank with its switches off (``measure/blocks.py``).
     - ``model_agreement`` at every corner.
   * - R31
     - minor
     - Break-before-make had no figure at the slow or fast corner.
     - The flow bench computes each node's margin at each Liberty corner
       from the routed delays.
     - ``flow`` row ``break_before_make`` (0.273 ns worst, node i0 at slow).
   * - R32
     - serious
     - Held in one window, the sampler leaves the LNTA's common mode no
       resistive path, and the CMFB loop kept 36.4 deg at fast_cold.
     - 0.94 pF from RL's centre tap to cm_ctrl.
     - ``stability`` on the held sampler (row ``loop_stability``).
