DAC bench pattern off the loop's density
========================================

The first dac bench of the timed charge used 19 of 50 cycles in range L
and 30 of 50 in range H, taken from the planned packets. Range H then
delivered 72 fC a pulse instead of about 68 fC, and the node climbed 40 mV
over the window, so the packet was read away from the loop's operating
point.

Cause: the density was set before the packet was known, and 50 cycles allow
no pattern close enough to 20.5 nA over 72 fC.

Fix: the patterns are first-order sequences of 37 and 57 pulses in 100
cycles from the first cycle after reset, so the node starts at V_REF. The
node now moves -1.1 mV (range L) and -3.8 mV (range H) over the window at
typical, and rows dac_node_drift_L and dac_node_drift_H hold it within
5 mV.
