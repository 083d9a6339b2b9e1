Monte Carlo of the real-number model
====================================

The model's Monte Carlo moves the record's wanted and alias bins by each
capacitor's error times the bins' sensitivity to it, which the model finds by
running a covector back from the held outputs. Two faults of the first version
were found by checking it against whole runs of the model.

Charge drawn during a quarter
-----------------------------

Cause. A capacitor that is off by dC draws dC times its voltage step. At a
charge-sharing event the step is instantaneous, but while the source drives
the network it is spread over the quarter, and the first version took that
charge at the end of the quarter. Runs of the whole model at typical, with one
capacitor changed by about 1% and the bins compared with the prediction, agreed
within 1 to 6% for group units, but the history capacitor was off by up to
42% and Cdec by up to 87%. Both sit in the driven network, where the LNTA's
conductance drains part of what is drawn early in the quarter before the
quarter ends.

Fix. The charge drawn during the quarter follows the source's modes, as
A exp(-rt) + B exp(jwt), and what each part of it leaves at the end of the
quarter is added in closed form. The same checks then agreed within 0.3% for
group units, 0.7% for the history capacitor and 0.9% for Cdec, and
``tests/test_model.py`` checks two group units against whole runs of the ideal
network.

Bins of the record
------------------

Cause. The first version took each tone's own bin of its complex response.
Its nominal read 68.27 dB at typical against 68.76 dB from the record that the
model writes, which the channel bench's FFT reads. The three banks are not
drawn alike, so the in-channel tone has spurs a third of the output rate away,
and a record of 64 outputs, not a multiple of three, leaks them into bin 2.

Fix. The Monte Carlo forms the real record's bins from both tones and their
mirror bins, (Y[m] + conj(Y[N - m])) / 2 summed over the tones, so its nominal
sample equals the record's rejection at every corner.
