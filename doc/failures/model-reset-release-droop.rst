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

The model now sets its node at the rising edge of RST_N, to V_REF plus the
step that the reset switch leaves as it opens (fitted from the release
bench), and the droop starts there.
