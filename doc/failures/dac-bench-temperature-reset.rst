Second temperature of one deck ignored
======================================

The dac bench first ran range L at 85 C and range H at 125 C in one deck,
with option temp=125 before a reset. The log showed both runs at 85 C, and
the vectors of the first run were gone after the second.

Cause: reset reloads the deck, and with it the .temp line that signoff
writes. Each run also replaces the current plot.

Fix: the dac bench runs once per range, and the rows set temperature and
range with at = {temp, range}. Where a deck needs a second temperature
without a reset (the noise bench's leakage slope), option temp is set
between two operating points and the figures are kept in variables.
