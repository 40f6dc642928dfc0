Model node drooping under reset
===============================

The closed-loop cases of the Verilator testbench failed on the first cycle
after every reset. The real-number model's node at the first CLK rise was
low by the droop over the 500 ns from the last CLK fall under reset to the
release of RST_N (0.195 mV in range L at 85 C, 3.5 mV in range H at
125 C). The model measured the droop from its last event, and under reset
that is the last CLK edge, not the release. The node therefore drooped across the end of the reset, while the
reset switch holds it at V_REF. In the Icarus model bench the release and a
CLK fall land at the same time, so the result also depended on the order in
which the two events ran.

The model now restarts the droop at the rising edge of RST_N. The Icarus
bench's node on cycle 0 moved from 0.549221 V to 0.549610 V in range L at
85 C, and its window code stayed at 1113 (range L, 85 C) and 1067 (range H,
125 C).
