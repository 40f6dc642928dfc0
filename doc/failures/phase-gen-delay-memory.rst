Phase generator delays that remembered the last cycle
=====================================================

The first phase generator closed the share window only 130 ns after it opened,
although the closing RC delay had been lengthened from 430 um to 700 um of
res_high_po. The closing node did not discharge within the half period in
which its input was low, so each cycle started from about 0.7 V and crossed
the inverter threshold early.

Cause: an RC delay with a time constant near half the clock period carries
charge from one cycle into the next, and its delay then depends on the duty
cycle and on the previous cycle.

Fix: each delay node has an NMOS that empties it as soon as the delay's input
falls (MR1 to MR3), so only the rising edge is delayed and every cycle starts
from 0 V. The resistors were then set again (320, 140 and 420 um).
