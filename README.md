# Addleak

Addleak is a leakage-based thermal sensor IP for hot-spot monitoring in a
multi-core processor, built on SKY130 (sky130A). A reverse-biased N+ to
P-well diode (sky130_fd_pr__diode_pw2nd_05v5, 50 um by 50 um) leaks a current
that discharges its own junction capacitance. That node is the integrator of
a first-order delta-sigma loop. A clocked comparator compares the buffered
node with V_REF, and each decision to recharge shares one packet of a MIM
DAC into the node. The pulse density of DOUT is then I_D / (Q f_CLK), and
the loop's estimate of the diode current over a window of N_W cycles that
holds N pulses is

    I_EST = N * Q_NOM * f_CLK / N_W

The DAC is not charged straight from a reference. While CLK is low, its
groups charge together with a bank of 316 units of the DAC's own geometry
through R_BANK (res_high_po), from V_REF toward V_PRE, so the packet goes as
C_DAC (1 - exp(-T / (R_BANK C_BANK))) with T the clock's low phase. The
kit's passive corners move R and C together, and the packet's move with
C_DAC is then largely cancelled by the shorter or longer charge. The bank
and the top plates are reset on every cycle, so no packet depends on the
cycles before it. They are reset into V_RST, a level of its own at V_REF's
ladder ratio, so that V_REF, which is the comparator's threshold and holds
the reset switch's source and n-well, takes no reset charge.

The principle of a diode that discharges its own capacitance inside a
delta-sigma loop follows *Integrated Temperature Sensors in Deep Sub-Micron
CMOS Technologies* (G. R. Chowdhury, 2014), Chapter 6. The RANGE pin selects
range L (40 to 85 C, one DAC unit) or range H (80 to 125 C, sixteen units).

The datasheet, doc/datasheet.md, gives the principle, the pins with the
clock's limits, the operating conditions, every result with its source, the
code's transfer against temperature, the power by block and the area. The
drawn core (sense diode, reset switch, DAC and comparator) is laid out by
one Magic script, layout/addleak_core.tcl, and each drawn cell has a
picture under doc.

## 1 Block diagram

The signal path is shown below. Every analog block is an xschem leaf cell
under cells/, the analog top is hand-written SPICE (spice/addleak_analog.spice),
and the logic is SystemVerilog under rtl/, run in ngspice through d_cosim and
Verilator.

    VRI --[ladder]--+-- V_PRE tap --[CHG]--[R_BANK]--[bank]--[precharge]--[DAC 1 or 16 units]--[share]--+
                    |                          |                                 |                      |
                    +-- V_RST ------------[bank reset]-----------------------[top-plate reset]          |
                    |     |                                                                              |
                    |   [tie, on in reset]                                                               |
                    |     |                                                                              |
                    +-- V_REF ---------------------------[PMOS reset switch]------------------------ NODE (diode K)
                    |                                                                                    |
                    |                                 [two-stage Miller buffer] <------------------------+
                    |                                            | V_BUF
                    +-------------------------------->[StrongARM + NOR latch]--> COMP
    CLK --[phase_gen]--> CLK_S, CHG_B, SH_L, SH_H, RST_BANK_B, RST_DAC_B, RST_B, RST
                                                      [sampler DFF] --> RECHARGE = DOUT
                                                      [decimator]  --> CODE[11:0], VALID

The operating point is listed in the table below.

| Quantity | Value |
|---|---|
| VRI, V_PRE tap, V_REF and V_RST | 1.50 V, 29/30 and 11/30 of VRI (1.45 V and 0.55 V) |
| Ladder | three res_high_po strings from VRI: V_RST from 30 units of 1.41 um by 12.85 um (3.27 kOhm, 15.6 uA, 22 kOhm at the tap), V_REF from 60 of the same units (7.7 uA, 45 kOhm at the tap, 1.1 pF), V_PRE from 30 units of 0.69 um by 24 um (12 kOhm, 3.9 uA) |
| Tie | nfet_01v8 joining V_REF to V_RST while RST_N is low, so that the node is restored through the stiff string |
| Bank | 316 cap_mim_m3_1 units of 1.65 um, about 2 pF |
| R_BANK | res_high_po, 0.35 um by 360 um, T/(R C) about 1.3 at typical |
| DAC | 1 unit (range L) or 16 units (range H) of the same geometry, drawn |
| Q_NOM | 7.497 fC (range L), 77.54 fC (range H), extracted |
| f_CLK | 500 kHz |

The DAC's and the bank's switch drivers run from VRI, so that no gate swing
on the packet's switches follows VDD.

Q_NOM is the mean charge into the node per pulse, through the DAC's own node
pin, in the dac bench at the typical corner (range L at 85 C, range H at
125 C), with the drawn cells simulated from their extracted netlists. It is
never refit for a corner or a sample. The schematic's top-plate wire loads
equal the extracted ones, and the schematic gives 7.507 fC and 77.75 fC in
the same bench, within 0.3% (signoff sim dac --schematic -D drawn=cells,
commit fdfce5b).

## 2 Results

<!-- results: generated by scripts/results_table.py from a sign-off run; do not edit by hand -->

The tables below come from the whole sign-off run that .ci/run made on a clean clone of commit 7698717 with an empty HOME on 2026-12-23 (eight cores, 1607 s). Status is signoff's verdict, which reads "on the schematic" wherever any block of the bench is a schematic. Source names the drawn cells that the row's bench simulates from their extracted netlists.

Configuration addleak:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| estimate_L_typical | at least -5, at most 5 % | -0.5136 % | -0.5136 % | typical range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| estimate_H_typical | at least -5, at most 5 % | 0.4612 % | 0.4612 % | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| estimate_L | at least -10, at most 10 % | -0.5136 % | 5.158 % | slow range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| estimate_H | at least -10, at most 10 % | 0.4612 % | 3.359 % | fast range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| supply_shift_L | at least -2, at most 2 % | -0.1717 % | -0.1754 % | slow range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| supply_shift_H | at least -2, at most 2 % | -0.09624 % | -0.09624 % | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| buffer_psrr_dc | at least 50 dB | 99.47 dB | 94.47 dB | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| buffer_psrr_100k | at least 20 dB | 69.39 dB | 67.4 dB | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| buffer_phase_margin | at least 55 deg | 76.05 deg | 72.44 deg | fast | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| bias_startup | at most 20 us | 0.2422 us | 0.345 us | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| mismatch_L | at most 4 % | 0.7683 % | 0.7683 % | typical range=0 temp=85, sigma of 16 samples | met on the schematic | extracted core, other blocks schematic |
| mismatch_H | at most 4 % | 0.6948 % | 0.6948 % | typical range=1 temp=125, sigma of 16 samples | met on the schematic | extracted core, other blocks schematic |
| power_H | at most 110 uW | 76.07 uW | 76.07 uW | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| model_count_L | at least -3, at most 3 % | 1.695 % | 1.724 % | fast range=0 temp=85 | met on the schematic | model against extracted core, other blocks schematic |
| model_count_H | at least -3, at most 3 % | -1.923 % | -1.923 % | typical range=1 temp=125 | met on the schematic | model against extracted core, other blocks schematic |
| logic_bench_failures | at most 0 | 0 | 0 | typical | met | logic only |
| logic_bench_checks | at least 1 | 8.426e+06 | 8.426e+06 | typical | met | logic only |
| logic_reset_unknowns | at most 0 | 0 | 0 | typical | met | logic only |
| flow_route_violations | at most 0 | 0 | 0 | typical | met | logic only |
| flow_setup_slack | at least 0 ns | 48.45 ns | 48.45 ns | typical | met | logic only |
| flow_hold_slack | at least 0 ns | 0.171 ns | 0.171 ns | typical | met | logic only |
| flow_derate | at least 5 % | 5 % | 5 % | typical | met | logic only |
| estimate_L_tight | at least -5, at most 5 % | -0.5136 % | 5.158 % | slow range=0 temp=85 | missed on the schematic (stretch) | extracted core, other blocks schematic |
| estimate_H_tight | at least -5, at most 5 % | 0.4612 % | 3.359 % | fast range=1 temp=125 | met on the schematic (stretch) | extracted core, other blocks schematic |
| resolution_1ms | no limit | 4.755 mK | 4.755 mK | typical | measured on the schematic (stretch) | extracted dac, sense_diode; other blocks schematic |
| model_corrected_L_mid | at least -3, at most 3 % | 1.046 % | 1.046 % | typical cycles=100 range=0 temp=65 | met on the schematic | model against extracted core, other blocks schematic |
| model_corrected_H_mid | at least -3, at most 3 % | -1.782 % | -1.782 % | typical cycles=100 range=1 temp=105 | met on the schematic | model against extracted core, other blocks schematic |
| supply_shift_L_cold | at least -2, at most 2 % | 0.009986 % | 0.009986 % | typical range=0 temp=40 | met on the schematic | extracted core, other blocks schematic |
| dac_node_drift_L | at least -5, at most 5 mV | -0.0605 mV | -0.0605 mV | typical range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| dac_node_drift_H | at least -5, at most 5 mV | -0.1674 mV | -0.1674 mV | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| comparator_supply_shift | at least -1, at most 1 mV | -0.2912 mV | -0.2912 mV | typical | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| comparator_decision | at most 100 ns | 6.199 ns | 14.88 ns | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| cosim_pins | at most 0 | 0 | 0 | typical | met on the schematic | schematic |
| dac_swing_L | at least 0.5 V | 0.638 V | 0.5179 V | slow range=0 temp=125 | met on the schematic | extracted core, other blocks schematic |
| dac_swing_H | at least 0.5 V | 0.638 V | 0.5179 V | slow range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| phases_stale_share | at most 0.5 % | 0.0001851 % | 0.05577 % | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_clk_s_delay | at least 150, at most 200 ns | 172.9 ns | 158.8 ns | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_share_after_sample | at least 50 ns | 76.87 ns | 60.59 ns | fast range=1 | met on the schematic | extracted core, other blocks schematic |
| phases_share_before_fall | at least 100 ns | 572.9 ns | 486.2 ns | slow range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_share_before_reset | at least 10 ns | 16.73 ns | 11.5 ns | fast range=1 | met on the schematic | extracted core, other blocks schematic |
| phases_reset_before_charge | at least 10 ns | 27.58 ns | 20.25 ns | fast range=1 | met on the schematic | extracted core, other blocks schematic |
| phases_level_spread | at most 1 mV | 0.017 mV | 0.0703 mV | slow range=1 | met on the schematic | extracted core, other blocks schematic |
| phases_reset_residual | at most 1 mV | 0.0003 mV | 0.0125 mV | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_vref_settle | at most 1 mV | 0.0001 mV | 0.0004 mV | slow range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_vrst_settle | at most 1 mV | 0.0577 mV | 0.1504 mV | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_vref_pattern | at least -100, at most 100 uV | 0 uV | -0.2333 uV | fast range=1 | met on the schematic | extracted core, other blocks schematic |
| restore_cycles | at most 5 | 1 | 20 | typical temp=125 | missed on the schematic | extracted dac, reset_switch, sense_diode; other blocks schematic |
| restore_cycles_low_supply | at most 5 | 20 | 20 | typical temp=125 vdd=1.62 | missed on the schematic | extracted dac, reset_switch, sense_diode; other blocks schematic |
| restore_leakage | at most 2 pA | 0.1193 pA | 1.103 pA | typical temp=125 | met on the schematic | extracted dac, reset_switch, sense_diode; other blocks schematic |
| loop_node_edge_L | at most 0.5 mV | 0.2621 mV | 0.4222 mV | fast range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| loop_node_edge_H | at most 0.5 mV | 0.2567 mV | 0.4153 mV | fast range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| loop_vref_rise_L | at most 100 uV | 4.082 uV | 5.615 uV | fast range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| loop_vref_rise_H | at most 100 uV | 3.338 uV | 5.211 uV | fast range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| loop_vref_departure_L | at most 10 mV | 4.728 mV | 5.839 mV | fast range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| loop_vref_departure_H | at most 10 mV | 5.108 mV | 6.263 mV | fast range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| loop_reset_junction_L | at most 50 mV | 7.338 mV | 10.29 mV | fast range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| loop_reset_junction_H | at most 50 mV | 23.87 mV | 27.03 mV | fast range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| decimator_agreement_L | at least 0, at most 0 | 0 | 0 | typical range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| decimator_agreement_H | at least 0, at most 0 | 0 | 0 | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |

Configuration addleak_comparator:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| comparator_resolves | at most 100 ns | 4.051 ns | 9.241 ns | slow | met | extracted |

Configuration addleak_dac:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| dac_l_extra | at most 3.8 fF | 3.338 fF | 3.397 fF | slow | met | extracted |

Configuration addleak_reset_switch:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| reset_switch_leakage | at least -2, at most 2 pA | 0.1593 pA | 1.104 pA | fast | met | extracted |

Configuration addleak_sense_diode:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| sense_diode_capacitance | at least 2, at most 3.4 pF | 2.732 pF | 2.322 pF | fast | met | extracted |

<!-- results end -->

resolution_1ms is an estimate from .noise of the diode's shot noise and
the packets' kTC noise alone, and leaves out the quantization of the pulse
count, one pulse per window.

At 40 C the diode leaks about 20 pA, so the node droops about 15 uV a cycle,
and a 200-cycle run from reset often holds no pulse, so the estimate at
40 C is not judged on transistors. The supply row at 40 C judges the
node-corrected density, which resolves the droop without a pulse, and the
decimator's 4096-cycle window resolves the cold end in the model's code
transfer (doc/datasheet.md, Section 6).

The restore bench judges the node against a quiet copy of the settled V_REF
level. At 125 C the diode's own 20.5 nA flows through the reset switch, the
tie and the ladder taps while reset is held, so the node settles 0.31 to
0.42 mV below that level (sign-off run of 41b65c1), and restore_cycles and
restore_cycles_low_supply miss their 0.1 mV there
(doc/failures/restore-ir-drop-quiet-copy.rst). The loop
does not depend on it, because its window opens at the first pulse after a
cycle without one.

The kit's crossed passive sections, res high with cap low and the reverse,
which signoff's corners do not hold, cannot be cancelled by any R-C network.
`make crossings` runs them at tt, with each block's shortest bench at the
crossings of the corners, and writes its report to doc/crossings.rst. Its
misses stand in signoff/pending.

`make code-window` compares the decimator's CODE over one whole range H
window at the fast corner and 125 C. On commit 3252c10 (2026-12-22, drawn
core extracted) CODE was 1117 at 1.62 V and at 1.98 V, a shift of 0
against a resolution of one code (0.09%).

The packet follows the clock's low phase. `make duty` (typical, drawn core
extracted, commit fdfce5b, 2026-12-22) gives +0.94% and -1.13% of packet at
49% and 51% duty in range L and +0.42% and -0.45% in range H, where the
fixed RECHARGE pattern lets the node drift by up to 5.9 mV away from 50%
duty and so understates the move. One point of duty is 2% of the low phase,
so the packet follows the low phase with a sensitivity of about 0.5, and a
1% error of the clock's frequency moves it by about 0.5%. The clock must
therefore hold 50 +/- 0.5% duty and 500 kHz +/- 1%. At 50% duty the
charge lasts 1.0 ns (range L) and 0.4 ns (range H) longer than the clock's
low phase in the same run.

## 3 Use

Two commands do the set-up. The first runs the main job, the whole sensor
at one corner, and prints the pulse count, the estimate and the diode's own
leakage. The second runs the tests.

    make sim CORNER=ss TEMP=125 RANGE=H
    make test

CORNER is typical, slow or fast (tt, ss and ff are accepted too), TEMP is
40 to 125 (C) and RANGE is L or H; the defaults are typical, 125 and H. The
run takes about four minutes on one thread, and signoff's full line of
figures stays in build/sim/loop.log. The
other targets are listed in the table below.

| Target | Action |
|---|---|
| `make all` | netlists the leaf cells, draws the core and builds the d_cosim library of the logic |
| `make core` | the drawn core: Magic layout, signoff's DRC, LVS and extraction of each drawn cell, then the loop on the extracted core in both ranges |
| `make pictures` | the pictures of the drawn cells under doc |
| `make psr` | the buffer's PSRR and the supply sweep of the loop at typical |
| `make mc SEED=1` | the 16-sample mismatch set of the loop in each range, each sample's node-referred threshold beside its error |
| `make duty` | the DAC packet at 49, 50 and 51% clock duty in each range, outside CI |
| `make code-window` | CODE over one whole range H window at fast and 125 C, at 1.62 V and 1.98 V, outside CI, about 40 minutes |
| `make crossings` | each block's shortest bench at the crossings of the corners and the loop and dac bench on the crossed passive sections, outside CI, about 30 minutes |
| `make logic` | Icarus reset test, the Verilator testbench (open-loop and closed-loop with the real-number model), then the OpenROAD flow |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners (doc/flow.rst), about 90 s |
| `make model RANGE=L` | the block benches at one corner (CORNER), the real-number model fitted from them, and the model's pulse count against the transistor loop's at 85 C (L) or 125 C (H), raw and node-corrected, about four minutes |
| `make transfer` | the model's CODE against temperature in both ranges at every corner, with the decimator's windows, and its linearity, into the datasheet, outside CI, about ten minutes on three cores |
| `make power` | each block's draw at typical, range H, 125 C, outside CI |
| `make plots` | the datasheet's plots from the last sign-off run (doc/plots) |

## 4 Tools

The project needs ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus
Verilog, OpenROAD-flow-scripts at $FLOW_HOME with Yosys and OpenROAD, Python 3
with pytest and matplotlib (which .ci/run installs when missing), the klayout Python module for the pictures
($PYTHON_EXE), the sky130A PDK under $PDK_ROOT, and
`signoff`, the sign-off command of this machine. CI (`.ci/run`) builds
everything from source, runs `make test`, prints signoff/pending and runs
`signoff run` on each configuration in signoff/. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 5 Run time

`.ci/run` on a clean clone of commit 7698717 with an empty HOME took 1607 s
on eight cores, within the 30-minute aim. The sign-off run of
signoff/addleak.toml took 1521 s for its rows and 66 s for the planted
faults, and the four drawn cells' configurations ran beside it. The build
and the unit tests took the rest. Three runs of the benches before the
model bench shared the loop bench's runs took 1718 s (41b65c1), 1720 s
(f3b5da1) and 1814 s (ebb43fe), so the machine's speed moves the time by
about 6% from run to run.

The table below gives each bench's time in the run of 7698717, summed over
its runs from the first to the last file of each run's folder
(`scripts/run_times.py build/signoff/addleak/spec`). Every run takes one
thread, except the model bench's two mid-range rows, which run their
100-cycle transistor loop beside the block benches on a second thread.

| Bench | Runs | Time per run | Time in all |
|---|---|---|---|
| loop (6 corner runs and 32 mismatch samples) | 38 | 244 s | 9254 s |
| model (six corners, two mid-range rows) | 8 | 145 s | 1164 s |
| supply (two 50-cycle runs each) | 7 | 111 s | 780 s |
| comparator | 3 | 79 s | 237 s |
| dac | 2 | 86 s | 173 s |
| flow | 1 | 137 s | 137 s |
| swing | 12 | 11 s | 136 s |
| phases | 6 | 18 s | 106 s |
| restore | 9 | 9 s | 80 s |
| cosim, logic, startup, psrr, noise, stability, reset | 15 | under 25 s | 49 s |
| all | 101 | | 12115 s |

The 38 loop runs are the corners and the locked mismatch samples of the
specification's rows, and they take about three quarters of the time. The
model bench compares its count at each corner with the loop bench's own
200-cycle run of the same case, which it reads once that run has finished,
and simulates the loop itself only when no such run is there, as under
`make model`. The model bench's own deck and the loop bench's wrote
byte-identical waveforms in one run of each at typical, range H, 125 C
(`signoff sim` of the loop bench and `make model RANGE=H` at 09e4287), and
the model rows of the results table read the same in the run of 7698717 as
in the run of 41b65c1, where the model bench still simulated its own loop.
The benches that judge a node-corrected density (supply and the model's
mid-range rows) run short stretches instead of whole windows. Gear
integration at a 20 ns maximum step was kept because a 100 ns step moved
the first cut's range L count from 69 to 66 pulses.

## 6 Open items

signoff/pending lists what is still open, each with its figure: the cold
estimate row that was removed, the stretch row estimate_L_tight at slow,
the restore rows at 125 C, the misses that `make crossings` found on the
kit's crossed passive sections and at the crossings of the corners. The
attempts on the estimate over the corners and on the range L top plate are
in doc/corner_attempts.rst. The
design review and the tests that cover each finding are in
doc/design_review.rst, and each design failure has a short note under
doc/failures/.
