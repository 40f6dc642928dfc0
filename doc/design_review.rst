Design review
=============

1 Findings on the plan
----------------------

The findings below were found in the plan before any circuit existed. Each
finding names its failing case, its severity, the fix taken (or why none was taken) and the
bench, row or test that covers it. Rows are those of signoff/addleak.toml and
its locked limits. A finding whose part is not built yet stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - cap high at slow and cap low at fast move every MIM packet by +22% and
       -19% while Q_NOM is fixed, so the estimate reads about -18% and +23%
     - high
     - none proven yet; the taps stay 0.75 V apart so that a precharge bank
       of MIM charged through res_high_po can be tried in the corner work
     - dac bench Q per range at every corner; estimate_L and estimate_H at
       slow and fast, now -13.6% and +18.6% in range L and -17.5% and +22.4%
       in range H (schematic, pending)
   * - R2
     - the loop settles at V_REF plus the offset, so a window opened at
       release carries the offset as charge (0.75% per mV in range L)
     - high
     - the window opens at the first RECHARGE after a cycle without one, in
       the loop bench and the decimator alike
     - `make mc SEED=1` prints each sample's threshold_mv beside error_pct;
       mismatch_L and mismatch_H; Verilator case with RECHARGE high for 8
       cycles after reset; tests/unit/test_loop_count.py
   * - R3
     - a share that opens before RECHARGE settles delivers most of a packet
       on the previous decision (-44% in range L)
     - high
     - the share opens 60 to 97 ns after CLK_S and closes 410 to 627 ns
       before CLK falls over the corners (phase_gen delays 2 and 3)
     - phases bench, rows phases_stale_share (0.075% at most),
       phases_share_after_sample and phases_share_before_fall; planted fault
       tests/faults/share-before-sample.patch
   * - R4
     - Q_NOM taken with the node held, or from one share, is 3% off the
       charge that the loop really moves in range H
     - medium
     - Q_NOM is the mean charge drawn from V_PRE per pulse in the dac bench,
       on the loop's phases into the sense diode at each range's upper
       temperature, typical corner
     - dac bench (q_fc); estimate_H_typical
   * - R5
     - an inner range L unit adds 0.5 to 1.1 fF of top-plate wire
     - medium
     - the L unit goes at the array edge beside its switches, and Q_NOM is
       taken again from the extracted DAC
     - not built yet (drawn core, listed in signoff/pending)
   * - R6
     - a standard PMOS reset switch is below threshold at ss, 1.62 V
     - medium
     - pfet_01v8_lvt with its n-well on V_REF, 8 um in two fingers that
       share one drain on the node
     - restore bench, rows restore_cycles and restore_leakage at 40 C and
       125 C on every corner
   * - R7
     - RANGE entering the logic unsynchronised splits a window between ranges
     - medium
     - RANGE is registered and applied at a window boundary, and the phase
       generator takes RANGE_Q
     - Verilator bench case that toggles RANGE on random cycles and on the
       last cycle of a window
   * - R8
     - kickback loads V_BUF and V_REF unequally and follows VDD
     - medium
     - a matched res_high_po and MIM filter on each comparator input keeps
       the kick local and alike on both sides, and the buffer isolates the
       node
     - comparator bench at 1.62, 1.80 and 1.98 V, row
       comparator_supply_shift (0.095 mV at most); supply_shift_L
   * - R9
     - loop run time was assumed
     - medium
     - loop runs are timed at each corner; they take 92 to 103 s alone and
       110 to 170 s eight at a time, so the 60 s budget is missed
     - README, section on run time
   * - R10
     - a sampler placed 50 ns after CLK could catch a slow decision
     - low
     - CLK_S about 170 ns after CLK (136 to 217 ns over the corners, listed
       as unmet against 150 to 200 ns), and a comparator that resolves 10 uV
       in 5.2 ns at slow
     - comparator bench, row comparator_decision
   * - R11
     - Verilator reorders the logic's ports for d_cosim
     - low
     - one input vector and one output vector in addleak_logic
     - cosim bench, 2048 cycles, CODE and VALID checked on the SPICE pins

2 Second review
---------------

A second reading of the plan gave six more cases. They are entered here as
they held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - reset in range L on a hot die: RECHARGE is high every cycle, no window
       ever opens, VALID stays low and a RANGE change waits forever
     - high
     - while no window is open RANGE applies at once, and a run of
       consecutive RECHARGE cycles opens the window so that CODE saturates
     - Verilator bench cases for both rules
   * - S2
     - the passive compensation at T/(RC) = 1.0 leaves 0.39 V of swing at
       slow, against 0.5 V, and no bench measured the swing
     - medium
     - the compensation is not built; the dac bench prints the swing
     - rows dac_swing_L and dac_swing_H (at least 0.5 V) at every corner
   * - S3
     - res high with cap low (and the reverse) breaks a compensation that
       relies on both moving together
     - medium
     - signoff's corners pair res and cap, so the crossings need a run of
       their own
     - still open, listed in signoff/pending
   * - S4
     - no run judged the estimate on the extracted core
     - medium
     - a configuration of kind analog comes with the drawn core
     - not built yet, listed in signoff/pending
   * - S5
     - after a RANGE change, VALID stays high on a code of the old range
     - medium
     - VALID drops as soon as RANGE differs from RANGE_Q and rises with the
       first code of the new range
     - Verilator bench case
   * - S6
     - whole pulse counts can hide a supply shift of 2.9% as 1.9%
     - medium
     - the supply bench corrects each count by the node's change over the
       window divided by the measured step per pulse
     - supply bench (shift_pct and raw_shift_pct);
       tests/unit/test_loop_count.py
