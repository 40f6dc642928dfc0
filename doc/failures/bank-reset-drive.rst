Bank reset too weak to settle V_REF at slow
===========================================

With a 1 um nfet_01v8_lvt reset switch, the phases bench at ss, 1.62 V,
40 C showed V_REF still moving by 3.6 mV in the last 100 ns before the CLK
fall, so the bank started each charge a few millivolts above the settled
reset level.

Cause: the switch's gate is driven from VDRV (1.5 V), so with the bank near
0.7 V it has only about 0.8 V of gate drive at ss. Its 30 kOhm or so made
the bank follow the V_REF tap with about 150 ns, on top of the tap's own
recovery. The ladder also had 4 kOhm units and 2.1 pF on V_REF.

Fix: the ladder units became 3.2 kOhm (15.6 uA from VRI at typical), V_REF
kept one 1 pF MIM capacitor, and the reset switch became 8 um in two
fingers. V_REF now moves 0.96 mV in the last 100 ns at slow and 0.08 mV at
typical. The wider switch leaves 1.6 to 2.6 mV of channel charge on the
bank as it opens (bank_step_mv). That step is the same in every cycle and
reaches the packet only through exp(-T/(R C)), about 0.1%.

The phases bench then had no comparator on V_REF, although the comparator's
input filter (20 kOhm and 0.47 pF) hangs on it in the loop. With the buffer
and the clocked comparator added to the bench's fixture, V_REF moved
1.33 mV in the last 100 ns at slow. The V_REF capacitor was cut from 1.05 pF
to 0.53 pF (16 um square), which shortens the tap's recovery: 0.958 mV at
slow, while the comparator's supply shift fell to 0.12 mV at fast.
