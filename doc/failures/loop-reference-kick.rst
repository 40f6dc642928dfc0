Bank reset and charge seen on the node and on V_REF
===================================================

In the loop at typical, with the drawn core extracted, the node left its
droop line by 1.10 mV (range L) and 1.15 mV (range H) in cycles without a
share, against 0.5 mV, and V_REF still moved by 264 uV over the last 200 ns
before each CLK rise, against 100 uV (rows loop_node_edge and
loop_vref_rise, commit 88de727).

Cause: the bank's reset dumps about 1.3 pC into the V_REF net after CLK_S,
and V_REF rises by about 0.3 V for some 100 ns. The reset switch's n-well
sat on V_REF, so that step reached the node through the drain junctions
(about 3.5 fF), besides 2.9 fF of the switch's interleaved source and drain
wiring and 0.7 fF in the DAC. The timed charge also draws its current from
the V_PRE tap for the whole low phase, decaying with R_BANK C (about
0.8 us), and the ladder carries a part of it onto V_REF, which is still
moving when the comparator decides. That part is the same in every cycle,
so row phases_vref_pattern (V_REF at the decision after a share against
after none) holds within 0.5 uV.

Attempt 1: the reset switch's n-well moved to VWELL, a copy of VREF through
a res_high_po of 0.35 um by 390 um (about 400 kOhm) and a 30 um MIM
(1.8 pF), which holds the well at V_REF in DC and keeps the kick off it.
The loop at typical in range H, with this reset switch as a schematic and
the rest of the drawn core extracted, measured the node's departure at
0.19 mV. The DAC's VREF track also
moved 0.3 um further from NODE (0.72 fF to 0.48 fF). With the drawn core
extracted, the departure is now 0.39 mV at typical and 0.30 to 0.47 mV at
slow and fast, and V_REF's move before the decision fell to 138 to 173 uV,
because the filter's capacitor also steadies the V_REF net. The reset's own
settling improved as well (row phases_vref_settle, 0.75 mV at slow against
0.96 mV before). Rows loop_node_edge_L and loop_node_edge_H are met,
loop_vref_rise_L and loop_vref_rise_H are not, and they stand in
signoff/pending.

A first sizing of the filter, 100 kOhm and two 30 um MIM units (3.7 pF),
took V_REF's move down to 16 uV on the schematic but left V_REF 1.12 mV from
settled at the end of the bank's reset at slow, against 1 mV (row
phases_vref_settle), because the filter's capacitor took part of the kick
and gave it back slowly. The drawn filter has the longer resistor and one
MIM unit. The V_REF move is the ladder's answer to the charge current, so a
larger capacitor on V_REF alone cannot remove it without slowing the reset's
settling. The candidates for a second attempt are a buffer on V_PRE, so that
the charge current no longer flows in the ladder, and a bank reset to VSS
with T/(R C) near 2, which also takes the reset's kick off V_REF.

Attempt 2: V_PRE got a resistor string of its own from VRI, 30 res_high_po
units of 12.8 kOhm (1 : 29, 3.9 uA), and the V_REF string kept its 30 units
of 3.2 kOhm, so the ladder draws 19.5 uA. The bank's charge current now
reaches V_REF only through VRI's own source resistance. The packet fell by
1.3% (range L) and 0.5% (range H), because the V_PRE tap's resistance adds
to R_BANK, so Q_NOM was taken again from the dac bench. With the drawn core
extracted, V_REF's move fell to 80 uV at typical in range L, 52 and 58 uV at
fast and 105 uV at slow in range H. What was left decays with about 0.4 us:
the well filter of the reset switch takes some of each bank reset's kick and
gives it back to V_REF through its resistor through the whole cycle.

Attempt 3: the well filter's resistor was doubled to 0.35 um by 780 um
(about 800 kOhm, the layout's snake of eight segments made 97.5 um long),
which halves the charge that the well takes from a kick and spreads its
return over twice the time. On the schematics at slow in range H this took
V_REF's move from 103 uV to 36 uV. With the drawn core extracted, V_REF now
moves 32 and 33 uV at typical, 37 and 39 uV at slow and 27 and 28 uV at fast
(range L and range H), and the node's departure from its droop line stays
at 0.30 to 0.46 mV. Rows loop_vref_rise_L and loop_vref_rise_H are met. The
reset switch grew from 2386 um2 to 4684 um2, most of it the taller
resistor.

The well filter was removed when the bank and top-plate resets moved to a
net of their own, V_RST (doc/design_review.rst, D1). The filter kept the
kick off the well, but the switch's P+ sources on V_REF then went about
0.3 V forward against the filtered well for tens of nanoseconds on every
cycle, and in silicon the drain on NODE can collect part of that charge as
a lateral PNP. With no reset dumping into V_REF, the n-well sits on V_REF
with the sources, so no junction of the switch sees the reset charge. The
drawn cell went from 4684 um2 to 43 um2. Rows loop_vref_departure_L,
loop_vref_departure_H, loop_reset_junction_L and loop_reset_junction_H now
judge V_REF through the whole cycle and the switch's junctions.
