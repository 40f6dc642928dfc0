Bank reset and charge seen on the node and on V_REF
===================================================

Status: open. Rows loop_node_edge_L and loop_node_edge_H (0.5 mV) and
loop_vref_rise_L and loop_vref_rise_H (100 uV) are missed and stand in
signoff/pending.

In the loop at typical, with the drawn core extracted, the node leaves its
droop line by 1.10 mV (range L) and 1.15 mV (range H) in cycles without a
share, and V_REF still moves by 264 uV over the last 200 ns before each CLK
rise.

Cause: the bank's reset dumps about 1.3 pC into the V_REF net after CLK_S,
and V_REF rises by about 0.3 V for some 100 ns. That step reaches the node
through about 7 fF: the reset switch's drain junctions to its n-well,
which sits on V_REF, about 2.9 fF of its own wiring and 0.7 fF in the DAC.
The timed charge then draws its current from the V_PRE tap for the whole low
phase, decaying with R_BANK C (about 0.8 us), and the ladder carries a part
of it onto V_REF, which is still about 1 mV below the end of the high phase
when the comparator decides. That part is the same in every cycle, so it is
a constant threshold shift and row phases_vref_pattern (V_REF at the
decision after a share against after none) holds within 0.5 uV.

No attempt has been made yet. A larger V_REF capacitor lowers the kick but
slows the tap's recovery, which row phases_vref_settle already holds at
0.96 mV of its 1 mV at slow. The candidates are a bank reset to VSS with
T/(R C) near 2, which takes the kick off V_REF altogether and also tracks
the passive corners better, and a buffer on V_PRE, so that the charge
current no longer flows in the ladder.
