Reset switch left the node 0.33 mV off V_REF
============================================

The restore bench at ff, 1.98 V, 125 C never saw the node within 0.1 mV of
V_REF. It settled 0.33 mV away.

Cause: 20.5 nA of diode leakage flows through the closed reset switch. The
first switch (pfet_01v8_lvt, 1 um by 0.35 um) had about 16 kOhm of on
resistance at that corner.

Fix: the switch was widened to 4 um, which left 0.085 mV at ff. The wider
drain then leaked 2.9 pA onto a node 30 mV below V_REF at ff, 125 C, against
2 pA, so the device got two fingers that share one drain on NODE (0.43 pA).
The first whole sign-off run then showed 0.12 mV at ss, 125 C, where the
switch is weaker. It is now 8 um in two fingers: 0.060 mV at ss, 125 C,
1.62 V, and 0.48 pA of leakage at ff, 125 C.

When V_REF moved to 0.55 V, the switch kept only 0.55 V of gate drive. The
restore bench at ss, 1.62 V, 125 C then left the node 0.099 mV off V_REF and
took 19 cycles to come within 0.1 mV. The switch is now 20 um in four
fingers: 0.55 cycles and 0.039 mV at ss, 125 C, and 1.01 pA of leakage at
125 C on every corner.
