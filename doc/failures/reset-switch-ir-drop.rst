Reset switch left the node 0.33 mV off V_REF
============================================

The restore bench at ff, 1.98 V, 125 C never saw the node within 0.1 mV of
V_REF. It settled 0.33 mV away.

Cause: 20.5 nA of diode leakage flows through the closed reset switch. The
first switch (pfet_01v8_lvt, 1 um by 0.35 um) had about 16 kOhm of on
resistance at that corner.

Fix: the switch is 4 um wide, which leaves 0.085 mV. The wider drain first
leaked 2.9 pA onto a node 30 mV below V_REF at ff, 125 C, against 2 pA, so
the device has two fingers that share one drain on NODE (0.43 pA).
