Range L estimate followed VDD
=============================

The first whole sign-off run gave a supply shift of -2.5% in range L at the
typical corner (70 pulses at 1.62 V, 68 at 1.98 V), against 2%, and -1.3%
at slow.

Cause: every switch of the DAC was driven from VDD. The channel charge that
the share switch leaves on the node, and the overlap charge of the share and
precharge gates, grow with the gate swing. In range L they are several
percent of a 6.5 fC packet, and about a fifth of that moves between 1.62 V
and 1.98 V.

Fix: the DAC drives its switches through its own inverters on VDRV, which
the analog top ties to VRI, the bench reference. The gate swing is then
1.5 V at every supply. The share switches and their dummies became
nfet_01v8_lvt to keep 0.8 V of gate drive above a 0.7 V node, and the
precharge switches see 50 mV of reverse gate drive when off. The shift is
now +0.4% in range L at typical and slow, +0.6% at fast, and +0.4% in
range H at typical. Q_NOM was taken again from the dac bench.
