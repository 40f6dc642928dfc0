Timed charge ran into the hold phase
====================================

The first phase generator of the timed charge delayed both CHG edges by a
pair of 8 um long inverters loaded with 100 fF each. The charge then ended
105 ns after the CLK rise at typical, and would have ended near CLK_S at
slow, where the bank reset starts.

Cause: the pair only has to keep the timed charge clear of the resets, but
it was sized for far more delay than the 10 ns of non-overlap needed at ff.

Fix: 4 um long inverters with 37 fF each. The resets now end 21 ns before
the charge starts at typical, 31 ns at slow and 16 ns at fast (row
phases_reset_before_charge), and both CHG edges still pass the same stages.
A planted fault (tests/faults/charge-without-delay.patch) removes the pair.
