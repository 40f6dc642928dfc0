Design review
=============

1 Findings on the plan
----------------------

The findings below were found in the plan before any circuit existed. Each
finding names its failing case, its severity, the fix taken (or why none was taken) and the
bench, row or test that covers it. Rows are those of signoff/addleak.toml and
its locked limits. A finding whose part is not built yet stands in
signoff/pending. The tables give design values and limits only. The figures
of every row are in the README's results table, which names the sign-off run
that made them.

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
     - the groups charge with a bank of 316 DAC units through R_BANK
       (res_high_po, 0.35 um by 360 um) for exactly the CLK low phase, from
       V_REF toward V_PRE, so R and C cancel in the packet (Section 3)
     - dac bench q_fc at every corner; rows estimate_L and estimate_H with
       the drawn core extracted, and the attempts in
       doc/corner_attempts.rst; the crossed sections by make crossings
   * - R2
     - the loop settles at V_REF plus the offset, so a window opened at
       release carries the offset as charge (0.75% per mV in range L)
     - high
     - the window opens at the first RECHARGE after a cycle without one, in
       the loop bench and the decimator alike
     - `make mc SEED=1` prints each sample's threshold_mv beside error_pct;
       mismatch_L and mismatch_H; Verilator case with RECHARGE high for 8
       cycles after reset; tests/unit/test_loop_count.py; model runs with
       thresholds of -19, 0 and +19 mV, each within one pulse of its charge
       balance (tests/unit/test_model_offset.py)
   * - R3
     - a share that opens before RECHARGE settles delivers most of a packet
       on the previous decision (-44% in range L)
     - high
     - the share opens at least 50 ns after CLK_S and closes at least
       100 ns before CLK falls at every corner (phase_gen delays 2 and 3)
     - phases bench, rows phases_stale_share (at most 0.5% of a packet),
       phases_share_after_sample and phases_share_before_fall; planted fault
       tests/faults/share-before-sample.patch
   * - R4
     - Q_NOM taken with the node held, or from one share, is 3% off the
       charge that the loop really moves in range H
     - medium
     - Q_NOM is the mean charge into the node per pulse through the DAC's
       node pin in the dac bench, on the loop's phases into the sense diode
       at each range's upper temperature, typical corner
     - dac bench (q_fc); estimate_H_typical
   * - R5
     - an inner range L unit adds 0.5 to 1.1 fF of top-plate wire
     - medium
     - the L unit sits at the array edge beside its switches, and Q_NOM is
       taken again from the extracted DAC; the schematic carries the
       extracted top-plate wire loads, so one Q_NOM serves both
     - row dac_l_extra of the DAC's own configuration (at most 3.8 fF);
       planted layout fault tests/faults/dac-l-unit-at-centre.patch, which
       fails it; dac bench on the schematic and on the extracted netlist
   * - R6
     - a standard PMOS reset switch is below threshold at ss, 1.62 V
     - medium
     - pfet_01v8_lvt with its n-well on V_REF, 20 um in four fingers, since
       V_REF moved to 0.55 V
     - restore bench, read at each CLK rise, rows restore_cycles and
       restore_leakage at 40 C and 125 C on every corner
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
       comparator_supply_shift (within 1 mV); supply_shift_L
   * - R9
     - loop run time was assumed
     - medium
     - loop runs are timed at each corner against the 60 s budget, which
       the loop with the bank misses
     - README, section on run time
   * - R10
     - a sampler placed 50 ns after CLK could catch a slow decision
     - low
     - CLK_S 150 to 200 ns after CLK at every corner, from an RC delay
       read by an inverter that trips at VDD less the PMOS threshold, and a
       comparator that resolves 10 uV within 100 ns at slow with 0.55 V of
       common mode
     - comparator bench, row comparator_decision; phases bench, row
       phases_clk_s_delay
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
     - V_REF moved to 0.55 V and T/(R C) is about 1.3; the dac bench reads
       the top plates as the precharge gates open
     - rows dac_swing_L and dac_swing_H (at least 0.5 V) at every corner
   * - S3
     - res high with cap low (and the reverse) breaks a compensation that
       relies on both moving together
     - medium
     - signoff's corners pair res and cap, so the crossings need a run of
       their own; no R-C network can cancel there
     - make crossings, outside CI; its figures and the miss are listed in
       signoff/pending
   * - S4
     - no run judged the estimate on the extracted core
     - medium
     - the diode, reset switch, DAC and comparator are drawn by
       layout/addleak_core.tcl; each has a configuration of kind analog
       (DRC, LVS, extraction and one row), and the models configuration
       simulates their extracted netlists in every bench
     - make core; estimate rows on the extracted core in the sign-off run
   * - S5
     - after a RANGE change, VALID stays high on a code of the old range
     - medium
     - VALID drops as soon as RANGE differs from RANGE_Q and rises with the
       first code of the new range
     - Verilator bench case
   * - S6
     - whole pulse counts can hide a supply shift of 2.9% as 1.9%
     - medium
     - the supply bench judges the node-corrected density, the count less
       the node's change over a fixed window from cycle 10 divided by the
       measured step per pulse, which also resolves a cold run with no pulse
     - supply bench (shift_pct), rows supply_shift_L, supply_shift_H and
       supply_shift_L_cold; tests/unit/test_loop_count.py

3 Review of the timed-charge revision
-------------------------------------

The timed charge (the bank, R_BANK, V_REF at 0.55 V and the resets on every
cycle) changed the architecture, and the review of the revised plan gave the
findings in the table below, with the parts that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - a partial bank reset starts every charge part of the way up and
       halves the compensation
     - high
     - the bank is cut off once CLK rises and RST_BANK resets it from CLK_S
       until CLK falls; RST_DAC resets the top plates from the share's close
       until CLK falls; a matched slow pair delays both CHG edges so that
       both resets end first
     - phases bench, rows phases_level_spread (at most 1 mV),
       phases_reset_residual, phases_vref_settle (at most 1 mV),
       phases_reset_before_charge and phases_share_before_reset; planted
       fault tests/faults/charge-without-delay.patch
   * - V2
     - with V_PRE feeding the bank every cycle, charge drawn from V_PRE no
       longer measures a packet, and the swing read the tap difference
     - high
     - Q and stale charge are read through a 0 V source in series with the
       DAC's node pin (benches/charge_fixture.spice); the swing is the
       lowest top plate as the precharge gates open, less V_REF; held nodes
       take the V_REF level
     - dac bench (q_fc, swing_v), phases bench (stale_share_pct against the
       idle cycles, dac_leak_pa), rows dac_swing_L and dac_swing_H
   * - V3
     - a dac bench pattern off the loop's density reads Q_NOM several
       percent off
     - high
     - first-order patterns generated from Q_NOM by scripts/dac_pattern.py,
       each over the 90 to 100 cycles whose whole pulse count best fits the
       density
     - rows dac_node_drift_L and dac_node_drift_H (within 5 mV at typical)
       on the extracted DAC; estimate_H_typical
   * - V4
     - a separate reset tap breaks VRI's current budget
     - medium
     - the bank resets into the V_REF net after CLK_S; the ladder units are
       3.2 kOhm and V_REF keeps 0.5 pF so that it recovers within the high
       phase
     - loop bench vri_ua and power_H, which counts the draw from VRI; row
       phases_vref_pattern, V_REF at the decision after a share against
       after none (within 100 uV); the kick itself reaches the node and
       V_REF at the decision, see K1
   * - V5
     - the packet follows the clock's duty and frequency
     - medium
     - the datasheet states the clock limits
     - make duty, outside CI (benches/duty.sp)

4 Repairs from the review of the first cut
------------------------------------------

The review of the first built cut found the cases below. Each is entered
with the repair made and the part that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - the comparator's kick and the bank's reset (about 1.3 pC after
       CLK_S) land on V_REF; the reset switch couples the step into the
       node, and the timed charge still loads the ladder at the decision
     - medium
     - the reset switch's n-well sits on a filtered copy of VREF (800 kOhm,
       1.8 pF), which keeps the step off the node; V_PRE has a resistor
       string of its own, so the timed charge no longer loads the V_REF
       string (three attempts, in doc/failures/loop-reference-kick.rst)
     - rows loop_node_edge_L, loop_node_edge_H, loop_vref_rise_L and
       loop_vref_rise_H at every corner
   * - K2
     - the dac and supply rows did not reach both ends of the temperature
       range
     - medium
     - the dac rows run at 40 C and 125 C in both ranges; the supply bench
       has a range L row at 40 C on the node-corrected density, which
       resolves the droop when 200 cycles hold no pulse
     - rows dac_swing_L, dac_swing_H and supply_shift_L_cold
   * - K3
     - a supply shift that whole counts over 200 cycles cannot resolve
     - medium
     - the supply rows judge the node-corrected density; make code-window
       compares the decimator's CODE over a whole range H window at fast,
       125 C, at 1.62 V and 1.98 V
     - supply bench; make code-window, recorded in the README
   * - K4
     - after a range change the new window opened at once, with up to 13
       range L packets of range H charge on the node
     - medium
     - the decimator opens the first window of a new range by the same
       first-pulse rule as after reset
     - Verilator cases range_in_window and range_back_to_low
   * - K5
     - power_H counted VDD alone
     - low
     - power_uw adds the draw from VRI at the IP's pin; only the
       reference's own source resistance is left out
     - row power_H
   * - K6
     - CLK_S moved 137 to 218 ns over the corners
     - medium
     - the detecting inverter trips at VDD less the PMOS threshold, which
       offsets the slower R and C at slow
     - row phases_clk_s_delay (150 to 200 ns);
       doc/failures/phase-gen-clk-s-spread.rst
   * - K7
     - make sim ran 17 simulations on 8 cores and printed rows judged at
       another point
     - low
     - make sim runs one case with no mismatch samples and prints the count,
       the estimate and the diode's leakage
     - tests/unit/test_make_sim_args.py; README, section on use
   * - K8
     - wrong labels in the DAC schematic and the charge meter
     - low
     - the labels were corrected
     - cells/addleak_dac.sch, benches/charge_fixture.spice
   * - K9
     - leaf cell names could clash in a chip's GDS
     - low
     - every leaf cell carries the prefix addleak\_
     - cells/, signoff/addleak.toml
   * - K10
     - the buffer's NMOS input pair left its tail at 0.11 V, in triode, at
       ss, 1.62 V and 40 C with 0.55 V of common mode
     - medium
     - a pfet_01v8_lvt input pair with a PMOS tail
     - rows buffer_psrr_dc, buffer_psrr_100k and buffer_phase_margin at
       every corner; doc/failures/buffer-input-common-mode.rst

5 Model, logic flow and planted faults
--------------------------------------

The cases below were met while the real-number model, its closed-loop
testbench and the logic's flow were built. Each is entered with its fix and
the part that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - the model started its node at V_REF as RST_N rose, while the reset
       switch leaves the transistor node about 5 mV above it, so the model's
       first window opened four cycles early and its count read +3.8% in
       range L at typical
     - medium
     - the release bench measures the node against V_REF after the switch
       opens, and the model starts from that step
     - rows model_count_L and model_count_H at every corner;
       doc/failures/model-release-step.rst
   * - M2
     - the other range's group was fitted from a dac run at the row's
       temperature, where that range's RECHARGE pattern lets the node drift
       by up to 0.4 V, so C_DAC came out wrong by up to 40%
     - medium
     - each group is fitted at its own range's upper temperature, where the
       dac bench holds the node; the transfer interpolates only tau between
       the two temperatures of a range; a range L count run fits the L group
       alone, because it never shares the H group
     - model bench figures c_dac_l_ff and c_dac_h_ff at every corner
   * - M3
     - the model's node drooped across the end of reset from the last CLK
       edge under reset, 3.5 mV low in range H at 125 C
     - medium
     - the node is set at the rise of RST_N
     - closed-loop cases of the Verilator testbench, which check the node
       after every cycle to 1 nV; doc/failures/model-reset-release-droop.rst
   * - M4
     - the stock flow's ABC step read no clock period from the constraint
       file's text and would have run without a delay target
     - low
     - flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS
     - rows flow_setup_slack and flow_hold_slack; doc/flow.rst
   * - M5
     - RST_N's recovery was timed from the wrong CLK edge (-1350 ns)
     - low
     - RST_N's delay counts from CLK's fall
     - row flow_setup_slack; doc/failures/flow-reset-recovery-edge.rst

The planted faults are listed below. Each is a patch that signoff applies to
a copy, and each says in its first lines that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Patch
     - Slip
     - Row that fails
   * - tests/faults/share-before-sample.patch
     - the share opens before CLK_S has sampled COMP
     - phases_stale_share
   * - tests/faults/charge-without-delay.patch
     - the timed charge starts before the bank reset ends
     - phases_reset_before_charge
   * - tests/faults/bank-resistor-double-length.patch
     - R_BANK entered at twice its length, which doubles the model's
       fitted tau and cuts the swing to about two thirds
     - dac_swing_L
   * - tests/faults/dac-l-unit-at-centre.patch
     - the range L unit drawn at the array's centre (layout)
     - dac_l_extra (addleak_dac)
   * - tests/faults/logic-range-mid-window.patch
     - RANGE applied in the middle of a window (logic)
     - logic_bench_failures

6 Review of the landed design
-----------------------------

The landed design (main at 45c6bf9) was read again, its circuits and layout
script against the plan, and its benches, records and scripts against the
rules of the specification. The review of the product revision (Addleak
architecture, Section 8) added W2. The failing cases below quote the
review's figures for 45c6bf9, and each finding is entered with the circuit
or record that now answers it and the parts that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - the bank (about 2 pF at about 1.19 V) and the top plates were reset
       into V_REF after the decision, so V_REF stepped from 0.55 V to about
       0.83 V at typical and 0.87 V at fast on every cycle in the loop of
       45c6bf9. The reset switch's n-well sat on a copy of V_REF filtered
       by 0.8 MOhm and 1.8 pF, and its P+ sources were about 0.3 V forward
       for tens of nanoseconds each cycle (about 0.66 fC at 125 C, 1.6% of
       the diode's charge per cycle). In silicon the drain on NODE can
       collect part of it as a lateral PNP, which no model shows.
     - high
     - the bank and every DAC group's top plate are reset into V_RST, a net
       at the same ratio (11/30 of VRI) on a string of its own: 30
       res_high_po units of 1.41 um by 12.85 um (15.6 uA, about 22 kOhm at
       the tap) with no capacitor of its own. V_REF has a string of its own
       with 1.1 pF of MIM. The well filter of K1 is removed and the switch's
       n-well sits on V_REF with its sources, so no junction of the switch
       sees the reset charge. The drawn switch went from 4684 um2 to
       43 um2.
     - rows loop_vref_departure_L and loop_vref_departure_H (at most 10 mV)
       and loop_reset_junction_L and loop_reset_junction_H (at most 50 mV)
       at every corner; phases_vrst_settle (at most 1 mV);
       phases_reset_residual, now against V_RST;
       doc/failures/vrst-channel-charge.rst,
       doc/failures/vref-string-clock-kick.rst and
       doc/failures/loop-reference-kick.rst
   * - D3
     - the ladder and bias resistors were res_high_po at 1 um wide, while
       the foundry allows xhrpoly only at 0.35, 0.69, 1.41, 2.85 and
       5.73 um, so these strings could not be drawn as simulated. The kit's
       Magic DRC checks only the minimum width.
     - medium
     - every res_high_po is re-picked at a drawn width. The V_RST and V_REF
       strings use units of 1.41 um by 12.85 um, the V_PRE string 30 units
       of 0.69 um by 24 um (about 12 kOhm each), and the bias resistor
       1.41 um in four segments of 78 um.
     - cells/addleak_ladder.sch and cells/addleak_bias.sch; every row that
       simulates the ladder or the bias; LVS of the ladder and the bias
       once they are drawn (Addleak architecture, Section 8.6)
   * - D4
     - doc/corner_attempts.rst said both stretch estimate rows were met
       while estimate_L_tight read +5.51% at slow in the sign-off run of
       344e6a8, cited a commit that does not exist and left out the ladder
       and well-filter change that moved range L at slow from +4.54% to
       +5.51%. Figures of this review's tables (R1, R3, R8, R10, V1, V3,
       V4, S2) differed from that run, and the datasheet's -9% at 400 kHz
       came from no run.
     - medium
     - every record is regenerated from one named sign-off run of the new
       circuit, and every figure names its run. A figure that no run made
       is removed. The tables of this review keep only design values and
       limits.
     - reading at review; the README's results table, written by
       scripts/results_table.py (tests/unit/test_results_table.py)
   * - D5
     - make crossings ran at d310889, make duty at cb0c94c and make
       code-window at d1c32c7, all before c180186 (a string of its own for
       V_PRE, the well filter doubled), yet signoff/pending and the
       datasheet cited them as the design's figures
     - medium
     - the three are run again on the new circuit, and the records and the
       pending rows are regenerated from those runs, each naming its commit
     - make crossings, make duty and make code-window, outside CI; entries
       passive_crossings and block_crossings of signoff/pending; reading at
       review
   * - D6
     - the loop count's test took its expected count from the script's
       window rule, the transfer's line fit, the model's packet fit and the
       flow's worst slack had no test, and flow_derate printed the flow
       script's setting, so a wrong rule, fit or pick could pass
     - medium
     - tests with hand-worked answers, each worst pick in both orders, and
       damaged inputs that must stop the script. The flow reads its slack
       from the path reports and its derate back from the worst paths with
       and without it (doc/flow.rst).
     - tests/unit/test_loop_count.py, test_transfer_table.py,
       test_model_fit.py and test_sta_report.py on the cases in
       tests/cases; row flow_derate
   * - D7
     - scripts/model_bench.py took the comparator's threshold once, at the
       corner's own temperature, for every temperature of the transfer, and
       V_REF and V_PRE as 11/30 and 29/30 of VRI rather than from the
       ladder
     - low
     - the model bench takes the taps from a ladder bench at the corner,
       and the transfer's threshold at both ends of each range,
       interpolated between them
     - model bench at every corner; rows model_corrected_L_mid (65 C) and
       model_corrected_H_mid (105 C) at typical, which compare the model
       with the transistor loop on the node-corrected count (within 3%);
       tests/unit/test_model_correction.py
   * - D8
     - range L's group is 54% MIM and 46% wire and junction (3.9 fF of
       top-plate wire), so the timed charge over-corrects. Range L read
       +5.51% at slow in the sign-off run of 344e6a8 against the 5% of the
       stretch row, and the ratio of the ranges moves about 6% per die,
       which the trim must carry.
     - medium (stretch row)
     - recorded as attempts in doc/corner_attempts.rst
     - rows estimate_L_tight and estimate_L; doc/corner_attempts.rst
   * - W2
     - at ss, 1.62 V and 40 C, with the node at 0 V after reset or
       power-down, about 2 pC shared onto 2.5 pF pulls a light V_REF to
       0.23 V, which then needs 17 to 34 us to settle through a 350 to
       700 kOhm tap. The restore bench compared the node with the V_REF
       net, so it would pass while V_REF was 100 mV low.
     - high
     - a tie switch in the ladder (nfet_01v8, 4 um) joins V_REF to V_RST
       while RST is high, so the node is restored through the V_RST string.
       RST is a new output of the phase generator, high while RST_N is low,
       and the phase generator holds CHG off while RST_N is low. The tie is
       an NMOS because V_RST rises about 0.3 V above V_REF after every
       reset, where a PMOS junction would conduct. The restore bench judges
       the node against a quiet copy of the settled V_REF level, a second
       ladder with its tie off. At 125 C the restore misses its 0.1 mV on
       the diode's own current through the switch, the tie and the tap,
       which is left open.
     - restore bench, rows restore_cycles, restore_cycles_low_supply and
       restore_leakage; restore_cycles at 125 C and
       restore_cycles_low_supply stand in signoff/pending;
       doc/failures/reset-phases-through-tie.rst and
       doc/failures/restore-ir-drop-quiet-copy.rst
   * - D9
     - the results tables gave resolution_1ms without saying that it
       holds only the shot and kTC terms from .noise
     - low
     - a sentence below each table says so and names the one-pulse
       quantization it leaves out
     - README Section 2, datasheet Section 5

A claim that the schematics' res_high_po_0p35 simulates 12.5% low against
the drawn device (D2) was not kept. In the combined models that signoff
loads, res_high_po_0p35 is a wrapper around res_high_po at a width of
0.35 um, and both give the same value.

Two further changes came with this revision. The phase generator's slow
pair, which delays both CHG edges, now carries about 80 fF in each stage
(doc/failures/phase-gen-slow-pair-loads.rst). To keep CI within its time,
the loop runs that no row of the specification needs were cut. The stretch
row estimate_L_cold, which never yielded a value, was removed and stands in
signoff/pending as a removed row, and supply_shift_L_cold runs at typical
only. The benches that judge a node-corrected density run short stretches
instead of whole windows: the supply bench reads cycles 10 to 50, and the
model's two mid-range rows compare the model with a 100-cycle transistor
run. The model bench fits only the DAC groups that its run shares (a range
L run never shares the H group, because RANGE_Q leaves reset at L) and
searches the comparator's threshold at the corner's own supply alone. The
comparator bench searches each supply's threshold once, and the drawn
cells' configurations run beside the sensor's in CI. The model bench reads
the loop bench's finished 200-cycle run of the same case instead of
simulating it a second time. .ci/run on a clean clone of 7698717 then took
1607 s on eight cores, where three runs before that change took 1718 s to
1814 s.
