Clock phases in reset disturbed the node through the tie
========================================================

With the tie switch joining V_REF to V_RST during reset and the clock
phases still running, the restore bench at slow, 40 C left the node
0.33 mV off V_REF.

Cause: the bank was still charged and reset on every cycle while RST_N was
low. Its dump into V_RST reached V_REF through the closed tie, and the node
through the reset switch.

Fix: the phase generator holds CHG off while RST_N is low, because its CHG_B
driver became a NAND with RST_N (commit e711287). With no charge the bank's
reset moves nothing, and V_RST stays unloaded through reset, as the tie
needs.
