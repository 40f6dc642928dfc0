RST_N recovery timed at the wrong edge
======================================

The first constraint file gave RST_N an input delay of 1000 to 1500 ns from
the rise of CLK, for a release in CLK's low phase. OpenSTA then checked its
recovery at the sampler against the first rise of CLK_S after that CLK edge,
150 ns, and the flow reported -1350 ns of slack. repair_timing could not
mend it at floorplan, clock tree synthesis or global routing (RSZ-0062).

Fix: the delay of RST_N counts from the falling edge of CLK, 0 to 500 ns, so
its recovery is checked at the next rise of CLK and of CLK_S. The slow
corner now leaves 499 ns of recovery slack.
