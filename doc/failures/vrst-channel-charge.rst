Reset switches' channel charge held on V_RST
============================================

V_RST was first given 0.5 pF of MIM, like V_REF. The phases bench at
typical in range L then found V_RST 1.86 mV below its settled level when CHG
started, against 1 mV (phases_vrst_settle).

Cause: as the bank and top-plate reset switches open, their channel charge
goes onto V_RST. The capacitor holds it, and the net recovers only through
the 22 kOhm tap, with about 11 ns, while the resets end a few tens of
nanoseconds before CHG starts.

Fix: V_RST has no capacitor of its own (ladder of commit e711287). The net
then carries only its wiring and the switches, the channel charge clears
within a few nanoseconds, and the same bench reads about 0.1 mV. The larger
step that each bank reset now puts on V_RST is judged by
phases_reset_residual, the bank and top plates against V_RST as their
resets end.
