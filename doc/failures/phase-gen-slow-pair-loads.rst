CHG slow pair with unequal loads
================================

The slow pair that delays both CHG edges was meant to be matched, but its
first stage carried about 80 fF and its second about 39 fF. In the phases
bench at typical in range L, CHG outlasted the CLK low phase by 2.19 ns
(chg_excess_ns).

Cause: each CHG edge passes one stage rising and the other falling. The
difference between pull-up and pull-down strength cancels over the two
edges only when both stages carry the same load, so the timed charge ran
longer than the low phase that sets the packet.

Fix: CG2 went from 4 um to 6 um square, so both stages carry about 80 fF
(commit e711287). The same bench reads 0.58 ns.
