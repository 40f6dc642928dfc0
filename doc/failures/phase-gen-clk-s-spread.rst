CLK_S delay spread over the corners
===================================

The phases bench put CLK_S 137 ns after the CLK rise at fast and 218 ns at
slow (schematic), against the 150 to 200 ns that the sampler and the share
need. Typical was 174 ns.

Cause: the delay was a res_high_po resistor (0.35 um by 320 um) into a
22 um MIM capacitor, read by an inverter with equal 0.42 um by 1 um devices.
R and C both rise at slow and fall at fast, so the RC product alone moves by
about +27% and -23%, and the inverter's trip point, near mid-rail, added the
slower transistors and the lower supply on top.

Fix: the detecting inverter is skewed so that it trips close to VDD less the
PMOS threshold (NMOS 0.42 um by 8 um, PMOS 2 um by 0.5 um). The delay then
goes as RC ln(VDD / \|Vtp\|), and at ss, 40 C and 1.62 V the larger threshold
and the lower supply shorten it by about as much as R and C lengthen it. The
resistor was shortened to 205 um to bring typical back to 175 ns. The phases
bench now gives 173 ns at typical, 189 ns at slow and 158 ns at fast, on the
first attempt, with every other phases row still met in both ranges. Row
phases_clk_s_delay covers it.
