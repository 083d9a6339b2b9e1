Switch timing in the bank-mode model
====================================

The bank bench drives the extracted bank with held samples through about
300 ohm, and its phases come from the RTL sequencer through the routed
delays and the phase drivers. The first bank mode of the real-number model
switched every phase at the RTL's clk2 edge, with no resistance. On the third
drawing of the bank it read 55.47 dB at slow_cold against the bench's
58.88 dB (bank_model_agreement 3.41 dB) and 55.52 against 58.78 dB at
slow_hot (3.26 dB), while typical and the fast corners agreed within 0.8 dB.

Cause
-----

Runs by hand on copies of the slow_cold and typical run folders of
``signoff sim signoff/sinc_core.toml bank`` gave the following.

- The phase lines, saved in a slow_cold copy, cross 0.72 V 1.02 to 1.05 ns
  after the clk2 edge that sets them, and 1.09 ns (selects and resets) and
  0.95 ns (reads) after the edge that clears them. A clk2 period is
  1.152 ns, so every switch acts almost a slot after the edge at which the
  model switched it. A select closes about 0.5 ns after the other sampling
  line has taken its next sample, and a read stays closed about 0.95 ns after
  the crossed line has taken its next one. Each group, and the output, couples
  to both lines through the wiring, so what it holds depends on which sample
  each line carries when its switch opens.
- With every routed delay of the sequencer set to 1 ps, the bench at slow_cold
  read 57.58 dB instead of 58.88 dB, so the timing alone moves it by 1.3 dB.
- With the tones at zero, bins 1 and 2 of the record hold 1.0e-5 and 1.2e-5 V
  at slow_cold (2.2e-5 and 2.3e-5 V at typical), the offsets that the phase
  lines couple onto the groups. That is about 1% of the alias bin, so it is
  not the difference.
- With each tone at half its level (0.025 V) the bench read 58.50 dB. The
  alias over the in-channel bin moves by 1.0e-4 against 1.1e-3, so about a
  tenth of the alias bin at slow_cold depends on the level.
- In the switches' DC sweep at slow_cold (drain and source at vcm, 0.27 V), a
  select conducts half of its on-conductance only at 0.96 V of the 1.08 V
  supply, so the delay counts to the top of the phase line's edge.

The late switching was the main missing part. Charge injection, the channel
capacitance of a closed switch and the nonlinearity were not separated.

Fix
---

The model takes, at the run's corner, each phase's on and off delay from a
transient of the I ring's routed delays, bridges and phase drivers into the
extracted bank, read where the phase line crosses the gate voltage at which
its switches conduct half their on-conductance, and each integrate switch's
on-conductance from the same DC sweep (see the model document). A quarter is
split wherever a delayed edge falls inside it, and a closed select adds its
conductance to the source's. In the channel no delay is given, and its
figures did not move: ``signoff sim signoff/rio_sinc.toml channel --corner
typical --samples 0`` reads model_error_db 0.2176 with either model (model
20.9951 dB, transistors 21.2127 dB), and the model bench at typical reads
20.995 dB, 80.826 dB, 80.262 dB and 70.553 dB for gain, rejection, Monte
Carlo worst and worst alias band with either model.

Figures
-------

Bank bench and model on the third drawing, ``signoff sim
signoff/sinc_core.toml bank --corner NAME``, in dB:

.. list-table::
   :header-rows: 1

   * - Run
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - bank bench
     - 55.72
     - 58.88
     - 58.78
     - 54.81
     - 54.79
   * - model, switches at the clk2 edge
     - 54.96
     - 55.47
     - 55.52
     - 54.37
     - 54.42
   * - model_error_db, switches at the clk2 edge
     - 0.76
     - 3.41
     - 3.26
     - 0.44
     - 0.37
   * - model, switch timing and on-conductance
     - 55.97
     - 57.06
     - 57.09
     - 55.06
     - 55.11
   * - model_error_db, switch timing and on-conductance
     - 0.25
     - 1.83
     - 1.68
     - 0.25
     - 0.32

The first attempt met bank_model_agreement at every corner, and no second
attempt was made. The bank runs took 47 to 51 s of CPU each, against 34 s
before; the model's share grew from about 5 to about 18 s.

What is left
------------

The model still reads 1.7 to 1.8 dB under the bench at the slow corners. At
slow_cold the model moves by 0.2 to 0.3 dB when every delay moves by 50 ps,
so the choice of the half-conductance level does not explain it. With the
routed delays set to 1 ps in both, the bench read 57.58 dB and the model
55.13 dB, 2.45 dB apart, so the model overstates what timing does at the slow
corners. The level-dependent part of the bench (above) and the charge that
a select's channel takes and returns at slow_cold's low overdrive are the
likely rest. Neither is in the model, and neither was tested.
