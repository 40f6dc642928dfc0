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
(sign-off run of the DAC's own configuration, commit b8d99fd), the wire is
the extracted top-plate wire less its coupling to NODE, and the junctions
are what remains.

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
     - 3.90
     - 3.90
     - 3.90
     - 15.6
     - 15.6
     - 15.6
   * - switch junctions
     - 1.72
     - 1.86
     - 1.62
     - 3.3
     - 3.5
     - 3.3
   * - group at the node
     - 12.10
     - 13.77
     - 10.69
     - 116.1
     - 139.2
     - 96.5

In range L only 54% of the group is MIM at typical, so the timed charge
over-corrects the rest: at slow the shorter charge lowers the wire's share of
the packet by the full swing factor, and the estimate moves up. In range H,
84% is MIM and the cancellation holds. Each packet is this capacitance
times the swing that the timed charge leaves, 0.639 V (L) and 0.632 V (H) at
typical on the extracted DAC.

2 Attempts
----------

Each attempt below names its design change and gives the estimate's error
at each corner (rows estimate_L at 85 C and estimate_H at 125 C, limit
10%). The first cut, whose DAC was precharged straight from V_PRE, read
-13.6% and +18.6% in range L and -17.5% and +22.4% in range H at slow and
fast.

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

The first attempt meets both rows at every corner, so no second attempt was
needed. With the drawn core the stretch rows of 5% at every corner are met
too. The kit's crossed passive sections, where no R-C network can cancel,
are recorded by make crossings in the crossings report under doc.
