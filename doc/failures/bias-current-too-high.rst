Bias current far above target
=============================

The first constant-gm core used a 26 kOhm res_high_po resistor. It settled at
about 5 uA in each branch, and with the buffer's mirrors the supply current
reached 84 uA at typical.

The core devices are in moderate inversion at these currents, where the current
falls faster than the inverse of the resistance, so the resistor that a
weak-inversion estimate gives is far too small.

The resistor is now four series segments of 1 um by 55 um (about 75 kOhm at
85 C). The core gives 0.79, 0.99 and 1.28 uA at slow, typical and fast, and the
bias cell draws at most 4.0 uA.
