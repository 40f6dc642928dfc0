Stale share read the DAC's junction leakage
===========================================

After the DAC's output was measured through a 0 V source at its node pin,
the phases bench gave a stale share of 1.23% of a packet in range L at ff,
1.98 V, 125 C, against 0.5%. Every cycle after a 0 decision, not only the
one after a 1, carried the same -0.059 fC.

The share switches were changed from nfet_01v8_lvt to nfet_01v8 first,
because a node at 0.55 V leaves an lvt switch only 0.55 V below threshold.
That moved the figure to 1.00%, so subthreshold leakage was not the cause.

Cause: the node-side junctions of the share switches and their dummies leak
about 29 pA at 125 C. That is a constant charge in every cycle, like the
diode's own leakage, and has nothing to do with the previous decision.

Fix: the bench takes the charge of a cycle that follows a 0 decision as the
idle level (cycles 4 and 8) and judges the cycles that follow a 1 against
it (0.0057% at ff). The idle level is printed as dac_leak_pa, 29 pA at ff,
125 C and 3 to 4 pA at 85 C, which is 0.14% and 0.3% of the diode's
leakage. The standard-threshold switches were kept, because they hold the
top plates between the charge and the share with less leakage.
