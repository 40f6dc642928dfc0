Model starting at V_REF after reset
===================================

The first model bench read +3.8% in range L at typical: the model counted
55 pulses in 197 cycles where the transistor loop counted 53 in 193. The
transistor loop's first window opened at cycle 7 and the model's at cycle 3.
The reset switch's gate rises as RST_N is released and leaves the node about
5 mV above V_REF, so the transistor node takes seven cycles to droop to the
threshold. The model started its node at V_REF and pulsed at once.

Fix: the release bench (benches/release.sp) measures the node against V_REF
just before cycle 0's decision, with the node loaded as in the loop, and the
model starts its node at V_REF plus that step, taken back to the release
along the droop. The model now opens its first window on the same cycle as
the transistors in range L at typical.
