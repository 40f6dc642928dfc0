DAC bench pattern off the density after Q_NOM moved
===================================================

With Q_NOM taken from the extracted DAC, the fixed patterns of 37 and 57
pulses in 100 cycles no longer matched the leakage, and the node drifted
+25 mV (range L) and +50 mV (range H) over the measured cycles, which moved
the packet by several percent. Rounding the counts to whole pulses in 100
cycles still left +10 mV in range H, because one range H pulse moves the
node by about 28 mV.

Fix: scripts/dac_pattern.py generates the patterns from Q_NOM and the
diode's leakage, and measures each range over the number of cycles between
90 and 100 whose whole pulse count comes closest to the density (27 pulses
in 97 cycles in range L, 50 in 96 in range H). The node now drifts 0.0 mV
and 0.7 mV at typical on the extracted DAC. Rows dac_node_drift_L and
dac_node_drift_H cover it.

When V_PRE moved to a string of its own, Q_NOM fell by about 1%, and the
closest window between 90 and 100 cycles in range H left the node drifting
-4.9 mV. The search now runs from 80 to 100 cycles, which gives 27 pulses in
96 cycles in range L and 50 in 95 in range H, and a drift of -0.1 mV in
both ranges at typical.
