Comparator's clock kick on a light V_REF string
===============================================

Once the resets moved to V_RST, V_REF first had a light string of its own:
30 res_high_po units of 0.69 um by 51.5 um (about 25 kOhm each, 2 uA,
174 kOhm at the tap) and 0.5 pF of MIM (the ladder of commit e711287). In
the loop bench at typical, V_REF still moved 143 uV (range L) and 167 uV
(range H) in the last 200 ns before each decision, against 100 uV
(loop_vref_rise_L and loop_vref_rise_H), and departed 8.2 to 8.9 mV from its
settled level during the cycle, against 10 mV (loop_vref_departure_L and
loop_vref_departure_H).

Cause: no reset reaches V_REF any longer, but the comparator's clock couples
into its V_REF input, about -7 mV at each CLK rise and +7 mV at each CLK
fall. Through 174 kOhm the kick of the CLK fall had not decayed by the next
decision.

Fix: the V_REF string uses the V_RST string's unit, 60 units of 1.41 um by
12.85 um (7.7 uA, about 45 kOhm at the tap), with 1.1 pF of MIM (23 um
square), in commit 393ddd0. The loop bench now reads 4.1 uV over the last
200 ns and a departure of 4.7 mV at typical, and 0.45 uV and 3.8 mV at slow
(range L, 85 C). The string draws 5.7 uA more from VRI than the light one.
