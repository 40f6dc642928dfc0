RECHARGE pattern of the DAC bench stuck high
============================================

The first dac bench gave 104.8 fC per pulse in range H, against about 85 fC
read from single cycles of the same run, and the node drifted 74 mV above
V_REF.

Cause: the RECHARGE pattern was a PWL source with td= and r=0. After its
first period the source stayed high, so the DAC shared in 37 of 50 cycles
instead of 26, while the charge was divided by 26.

Fix: the pattern is written out for all 50 cycles with no repeat, and the
bench prints the node offset from V_REF, which shows a pattern that does not
match the leakage.
