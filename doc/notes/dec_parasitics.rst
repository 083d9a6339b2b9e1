Junction capacitance on dec
===========================

The first whole-path run, with the sampler and both sinc² paths on transistors
and a transconductor stand-in in place of the LNTA (6 mS per side, 10 kohm,
0.3 pF), gave 14.6 dB of conversion gain against about 20 dB in the budget.

Cause. The history switches sat on dec beside the sampling pairs, so each side
of dec carried eight switches of 48 to 60 um. An AC probe of the sampler alone
read 0.29 pF per side on dec with every switch off, 0.7 of a cell, where the
gain budget allows 0.3. dec changes sign every window, so all of it is
recharged in each window.

Fix. The history switches were moved behind the sampling pairs, onto the
sign-stable nodes 0 and 1: straight onto both nodes, which seen from dec is
still straight on I+ and crossed on I-. The sampling pairs were cut to 24 um.
Each side of dec now carries four 24 um junctions. The history path gained the
sampling switch in series, which the settling bench covers.
