Estimate over the corners
=========================

1 Packet by term
----------------

The timed charge cancels the packet's move with R and C only for the part
of the packet that sits on MIM units, because the bank is built of the same
units and sets the swing. Wire and switch junctions on the top plates do
not follow the passive corners. The table below splits the capacitance of
each DAC group at the node into its terms, in fF. The MIM area and edge
terms are the kit's formula for a 1.65 um unit (capacitance per area times
the drawn area, and the rest of the unit grown by the corner's dimension
bias). The group's total is the dac_groups bench on the extracted DAC
(signoff sim of the DAC's own configuration at commit 3252c10, whose range L
switches share their top-plate diffusions), the wire is the extracted
top-plate wire less its coupling to NODE, and the junctions are what
remains. Range H adds its 15-unit group to the range L unit.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Term
     - L typical
     - L slow
     - L fast
     - H typical
     - H slow
     - H fast
   * - MIM area
     - 5.45
     - 6.07
     - 4.85
     - 81.7
     - 91.1
     - 72.7
   * - MIM edge
     - 1.04
     - 1.94
     - 0.33
     - 15.5
     - 29.0
     - 4.9
   * - top-plate wire
     - 3.17
     - 3.17
     - 3.17
     - 15.6
     - 15.6
     - 15.6
   * - switch junctions
     - 1.42
     - 1.50
     - 1.36
     - 3.3
     - 3.5
     - 3.3
   * - group at the node
     - 11.08
     - 12.68
     - 9.71
     - 116.1
     - 139.2
     - 96.5

In range L 59% of the group is MIM at typical (54% before the range L
switches shared their diffusions), so the timed charge over-corrects the
rest: at slow the shorter charge lowers the wire's share of the packet by
the full swing factor, and the estimate moves up. In range H, 84% is MIM and
the cancellation holds.

2 Range L top plate
-------------------

The layout attempts on the range L group's top plate are listed below, each
with the extracted top-plate wire (less its coupling to NODE) and
dac_l_extra, the group's capacitance beyond one range H unit's share, at
typical, slow and fast (signoff run and signoff sim of the DAC's own
configuration on each layout).

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Layout
     - Wire
     - dac_l_extra
   * - as drawn at commit 45c6bf9
     - 3.92 fF
     - 4.36, 4.49, 4.26 fF
   * - switches turned so that their top-plate side faces the array,
       joined on metal 2 with one via stack
     - 3.96 fF
     - 4.53, 4.66, 4.43 fF
   * - the same with a slot in the metal 3 bottom plate under the route
     - 3.92 fF
     - not kept, because it cuts the bottom plate's only VSS tap
   * - the route on metal 5 over the array
     - none
     - 5 DRC errors, because a via4 needs a metal 4 pad that the unit's
       own contact already fills
   * - the kit's doverlap option on the switches, or their guard rings
       abutted
     - 3.92 fF
     - no change, or DRC errors
   * - MNPL, MNL and MRL drawn as one four-finger NMOS in one guard ring,
       sharing two top-plate diffusions (kept, commit a1d1688)
     - 3.17 fF
     - 3.34, 3.40, 3.28 fF

The unit and its route out of the array stay at about 1.8 fF, and MPPL's
contact strip and via stack at about 0.4 fF, so the group cannot reach the
range H unit's 84% MIM without a change to the array. With the shared
diffusions the range L packet fell from 8.05 fC to 7.50 fC at typical.

3 Attempts
----------

Each attempt below names its design change and gives the estimate's error
at each corner (rows estimate_L at 85 C and estimate_H at 125 C, limit
10%, and the stretch rows estimate_L_tight and estimate_H_tight, limit 5%).
The first cut, whose DAC was precharged straight from V_PRE, read -13.6%
and +18.6% in range L and -17.5% and +22.4% in range H at slow and fast. A
dash marks a figure that the named run does not give.

.. list-table::
   :header-rows: 1
   :widths: 34 22 11 11 11 11

   * - Attempt and netlist
     - Run
     - Range
     - Typical
     - Slow
     - Fast
   * - 1, timed charge: bank of 316 units, R_BANK 0.35 um by 360 um,
       V_REF at 0.55 V, resets every cycle; schematic with 0.5 fF and 5 fF
       of top-plate wire
     - sign-off run, commit d27ca95
     - L
     - +0.39%
     - +1.64%
     - +5.35%
   * -
     -
     - H
     - +0.88%
     - -0.64%
     - +6.23%
   * - 1 with the drawn core (diode, reset switch with its filtered well,
       DAC, comparator) extracted, Q_NOM taken again from the extracted DAC
       (8.149 fC and 78.65 fC), and the buffer's PMOS input stage
     - sign-off run of .ci/run, commit 93b43a0
     - L
     - -1.35%
     - +4.54%
     - -1.35%
   * -
     -
     - H
     - +0.41%
     - +0.36%
     - +3.33%
   * - 2, V_PRE on a string of its own and the well filter's resistor
       doubled, so that V_REF settles before the decision; Q_NOM
       8.062 fC and 77.81 fC
     - sign-off run of .ci/run, commit 344e6a8
     - L
     - +0.24%
     - +5.51%
     - -
   * -
     -
     - H
     - -0.16%
     - -
     - +2.75%
   * - 3, the bank and the top plates reset into V_RST on a string of
       their own, V_REF on a string of 7.7 uA with the reset switch's
       n-well on it and no well filter, every res_high_po at a drawn width;
       Q_NOM 8.052 fC and 77.84 fC
     - signoff run at commit eb84f09, stopped after the loop's corner runs
     - L
     - -0.39%
     - +5.77%
     - -1.70%
   * -
     -
     - H
     - +0.85%
     - +0.85%
     - +2.79%
   * - 4, the range L switches share their top-plate diffusions in one
       guard ring (range L wire 3.92 to 3.17 fF), V_RST's wire estimate in
       the charge fixture; Q_NOM 7.497 fC and 77.54 fC
     - sign-off run of .ci/run, commit eab299d
     - L
     - -0.51%
     - +5.16%
     - -1.70%
   * -
     -
     - H
     - +0.46%
     - +1.43%
     - +3.36%


Every binding row is met at every corner from the first attempt on. The
stretch row estimate_L_tight is missed at slow from attempt 2 on, because
the range L group is only 54 to 59% MIM and the timed charge over-corrects
the rest (Section 1). Attempt 2 moved the figure from +4.54% to +5.51%,
and attempt 3 to +5.77%. The shared diffusions of attempt 4 bring it
back to +5.16%, still over the stretch row's 5%. A larger MIM share would need a second unit in range L,
which halves its pulse count and doubles its quantization step in a 200-cycle
window, or a change to the array. The kit's crossed passive sections, where
no R-C network can cancel, are recorded by make crossings in the crossings
report under doc.
