Supply bench without a window at 40 C
=====================================

The supply bench in range L at 40 C gave no figure at typical: loop_count
stopped with "no RECHARGE followed a cycle without one, so no window
opened", in both the 1.62 V and the 1.98 V run.

Cause: at 40 C the diode leaks about 20 pA, so the node droops about 15 uV a
cycle, and it leaves reset a few millivolts above the loop's threshold. A
200-cycle run then holds no pulse, and the supply figure, a ratio of pulse
densities over the window that opens at the first pulse after a gap, had no
window to count.

Fix: the supply bench judges the node-corrected density over a fixed window
from cycle 20 to the end of the run, the count less the node's change over
that window divided by the step per pulse. With no pulse in either run the
step cancels and the figure is the ratio of the two droops. In the sign-off
run of commit 93b43a0 the figure at 40 C is within 0.03% at every corner,
and the rows at 85 C and 125 C read 0.09% at most. Row supply_shift_L_cold covers it, with the
known answers in tests/unit/test_loop_count.py.
