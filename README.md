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
and the top plates are reset to V_REF on every cycle, so no packet depends
on the cycles before it.

The principle of a diode that discharges its own capacitance inside a
delta-sigma loop follows *Integrated Temperature Sensors in Deep Sub-Micron
CMOS Technologies* (G. R. Chowdhury, 2014), Chapter 6. The RANGE pin selects
range L (40 to 85 C, one DAC unit) or range H (80 to 125 C, sixteen units).

## 1 Block diagram

The signal path is shown below. Every analog block is an xschem leaf cell
under cells/, the analog top is hand-written SPICE (spice/addleak_analog.spice),
and the logic is SystemVerilog under rtl/, run in ngspice through d_cosim and
Verilator.

    VRI --[ladder]--+-- V_PRE tap --[CHG]--[R_BANK]--[bank]--[precharge]--[DAC 1 or 16 units]--[share]--+
                    |                          |                                 |                      |
                    +-- V_REF ------------[bank reset]-----------------------[top-plate reset]          |
                    |     |                                                                              |
                    |     +------[PMOS reset switch]---------------------------------------------- NODE (diode K)
                    |                                                                                    |
                    |                                 [two-stage Miller buffer] <------------------------+
                    |                                            | V_BUF
                    +-------------------------------->[StrongARM + NOR latch]--> COMP
    CLK --[phase_gen]--> CLK_S, CHG_B, SH_L, SH_H, RST_BANK_B, RST_DAC_B, RST_B
                                                      [sampler DFF] --> RECHARGE = DOUT
                                                      [decimator]  --> CODE[11:0], VALID

The operating point is listed in the table below.

| Quantity | Value |
|---|---|
| VRI, V_PRE tap, V_REF | 1.50 V, 29/30 and 11/30 of VRI (1.45 V and 0.55 V) |
| Ladder | 30 res_high_po units of 3.2 kOhm, 15.6 uA from VRI |
| Bank | 316 cap_mim_m3_1 units of 1.65 um, about 2 pF |
| R_BANK | res_high_po, 0.35 um by 360 um, T/(R C) about 1.3 at typical |
| DAC | 1 unit (range L) or 16 units (range H) of the same geometry, drawn |
| Q_NOM | 8.149 fC (range L), 78.65 fC (range H), extracted |
| f_CLK | 500 kHz |

The DAC's and the bank's switch drivers run from VRI, so that no gate swing
on the packet's switches follows VDD.

Q_NOM is the mean charge into the node per pulse, through the DAC's own node
pin, in the dac bench at the typical corner (range L at 85 C, range H at
125 C), with the drawn cells simulated from their extracted netlists. It is
never refit for a corner or a sample. The schematic's top-plate wire loads
equal the extracted ones, and the schematic gives 8.140 fC and 78.95 fC in
the same bench (signoff sim dac --schematic -D drawn=cells, commit 9b304b0).

## 2 Drawn core

The sense diode, the reset switch, the DAC and the comparator are drawn by
one Magic script, layout/addleak_core.tcl, with the kit's own device
generators and hand-placed wiring. `make core` draws them, runs signoff's
DRC, LVS and extraction on each through its own configuration of kind
analog, and runs the loop on the extracted core. The models configuration,
signoff/addleak.toml, simulates the extracted netlists of these four cells
in every bench, and the schematics of the others. The cells are listed in
the table below, with areas from signoff's LVS.

| Cell | Content | Size |
|---|---|---|
| addleak_sense_diode | 50 um square N+ in P-well with the generator's P+ guard ring on VSS | 2644 um2 |
| addleak_reset_switch | pfet_01v8_lvt, four 5 um fingers, n-well ring on a copy of VREF through 400 kOhm of res_high_po and a 30 um MIM | 2386 um2 |
| addleak_dac | 4 by 4 units of 1.65 um inside a ring of 20 dummies, range L unit at the edge beside its switches, switch row and VDRV drivers | 723 um2 |
| addleak_comparator | StrongARM with an A B B A input quad, mirrored rows, SR latch, kick filters at the sides | 1765 um2 |

Each drawn cell has a picture under doc (addleak_sense_diode.png,
addleak_reset_switch.png, addleak_dac.png and addleak_comparator.png, made
by `make pictures`).

## 3 Results

<!-- results: generated by scripts/results_table.py from a sign-off run; do not edit by hand -->

The tables below come from the whole sign-off run that .ci/run made on a clean clone of commit 84fea53 with an empty HOME on 2026-12-22 (eight cores, 2043 s). Status is signoff's verdict, which reads "on the schematic" wherever any block of the bench is a schematic. Source names the drawn cells that the row's bench simulates from their extracted netlists.

Configuration addleak:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| estimate_L_typical | at least -5, at most 5 % | -1.349 % | -1.349 % | typical range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| estimate_H_typical | at least -5, at most 5 % | 0.4072 % | 0.4072 % | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| estimate_L | at least -10, at most 10 % | -1.349 % | 4.541 % | slow range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| estimate_H | at least -10, at most 10 % | 0.4072 % | 3.332 % | fast range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| supply_shift_L | at least -2, at most 2 % | -0.025 % | 0.07994 % | slow range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| supply_shift_H | at least -2, at most 2 % | 0.01065 % | 0.08454 % | slow range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| buffer_psrr_dc | at least 50 dB | 99.46 dB | 94.45 dB | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| buffer_psrr_100k | at least 20 dB | 72.8 dB | 70.32 dB | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| buffer_phase_margin | at least 55 deg | 75.89 deg | 72.19 deg | fast | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| bias_startup | at most 20 us | 0.244 us | 0.3473 us | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| mismatch_L | at most 4 % | 0.8284 % | 0.8284 % | typical range=0 temp=85, sigma of 16 samples | met on the schematic | extracted core, other blocks schematic |
| mismatch_H | at most 4 % | 0.5457 % | 0.5457 % | typical range=1 temp=125, sigma of 16 samples | met on the schematic | extracted core, other blocks schematic |
| power_H | at most 110 uW | 58.88 uW | 58.88 uW | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| model_count_L | at least -3, at most 3 % |  |  |  | not measured | no bench yet |
| model_count_H | at least -3, at most 3 % |  |  |  | not measured | no bench yet |
| logic_bench_failures | at most 0 | 0 | 0 | typical | met | logic only |
| logic_bench_checks | at least 1 | 7.206e+06 | 7.206e+06 | typical | met | logic only |
| logic_reset_unknowns | at most 0 | 0 | 0 | typical | met | logic only |
| flow_route_violations | at most 0 |  |  |  | not measured | no bench yet |
| flow_setup_slack | at least 0 ns |  |  |  | not measured | no bench yet |
| flow_hold_slack | at least 0 ns |  |  |  | not measured | no bench yet |
| flow_derate | at least 5 % |  |  |  | not measured | no bench yet |
| estimate_L_tight | at least -5, at most 5 % | -1.349 % | 4.541 % | slow range=0 temp=85 | met on the schematic (stretch) | extracted core, other blocks schematic |
| estimate_H_tight | at least -5, at most 5 % | 0.4072 % | 3.332 % | fast range=1 temp=125 | met on the schematic (stretch) | extracted core, other blocks schematic |
| resolution_1ms | no limit | 4.756 mK | 4.756 mK | typical | measured on the schematic (stretch) | extracted dac, sense_diode; other blocks schematic |
| dac_swing_L | at least 0.5 V | 0.6472 V | 0.5272 V | slow range=0 temp=125 | met on the schematic | extracted core, other blocks schematic |
| dac_swing_H | at least 0.5 V | 0.6472 V | 0.527 V | slow range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| dac_node_drift_L | at least -5, at most 5 mV | 0.1724 mV | 0.1724 mV | typical range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| dac_node_drift_H | at least -5, at most 5 mV | 0.1008 mV | 0.1008 mV | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| phases_stale_share | at most 0.5 % | 0.0001888 % | 0.04813 % | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_clk_s_delay | at least 150, at most 200 ns | 173 ns | 158.9 ns | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_share_after_sample | at least 50 ns | 76.87 ns | 60.57 ns | fast range=1 | met on the schematic | extracted core, other blocks schematic |
| phases_share_before_fall | at least 100 ns | 572.8 ns | 486 ns | slow range=1 | met on the schematic | extracted core, other blocks schematic |
| phases_share_before_reset | at least 10 ns | 16.77 ns | 11.5 ns | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_reset_before_charge | at least 10 ns | 20.97 ns | 15.78 ns | fast range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_level_spread | at most 1 mV | 0.0096 mV | 0.3183 mV | slow range=1 | met on the schematic | extracted core, other blocks schematic |
| phases_reset_residual | at most 1 mV | 0.0025 mV | 0.0258 mV | slow range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_vref_settle | at most 1 mV | 0.1931 mV | 0.7546 mV | slow range=0 | met on the schematic | extracted core, other blocks schematic |
| phases_vref_pattern | at least -100, at most 100 uV | -2 uV | -26.37 uV | slow range=1 | met on the schematic | extracted core, other blocks schematic |
| restore_cycles | at most 5 | 1 | 1 | typical temp=40 | met on the schematic | extracted dac, reset_switch, sense_diode; other blocks schematic |
| restore_cycles_low_supply | at most 5 | 1 | 1 | typical temp=125 vdd=1.62 | met on the schematic | extracted dac, reset_switch, sense_diode; other blocks schematic |
| restore_leakage | at most 2 pA | 0.1204 pA | 1.104 pA | typical temp=125 | met on the schematic | extracted dac, reset_switch, sense_diode; other blocks schematic |
| comparator_supply_shift | at least -1, at most 1 mV | -0.3141 mV | -0.3287 mV | fast | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| comparator_decision | at most 100 ns | 6.204 ns | 14.88 ns | slow | met on the schematic | extracted comparator, sense_diode; other blocks schematic |
| estimate_L_cold | at least -10, at most 10 % |  |  |  | not measured (stretch) | extracted core, other blocks schematic |
| supply_shift_L_cold | at least -2, at most 2 % | 0.02453 % | 0.02575 % | fast range=0 temp=40 | met on the schematic | extracted core, other blocks schematic |
| loop_node_edge_L | at most 0.5 mV | 0.3856 mV | 0.4703 mV | fast range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| loop_node_edge_H | at most 0.5 mV | 0.3907 mV | 0.4433 mV | fast range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| loop_vref_rise_L | at most 100 uV | 166.3 uV | 172.9 uV | fast range=0 temp=85 | missed on the schematic | extracted core, other blocks schematic |
| loop_vref_rise_H | at most 100 uV | 167.6 uV | 173 uV | fast range=1 temp=125 | missed on the schematic | extracted core, other blocks schematic |
| decimator_agreement_L | at least 0, at most 0 | 0 | 0 | typical range=0 temp=85 | met on the schematic | extracted core, other blocks schematic |
| decimator_agreement_H | at least 0, at most 0 | 0 | 0 | typical range=1 temp=125 | met on the schematic | extracted core, other blocks schematic |
| cosim_pins | at most 0 | 0 | 0 | typical | met on the schematic | schematic |

Configuration addleak_comparator:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| comparator_resolves | at most 100 ns | 4.051 ns | 9.241 ns | slow | met | extracted |

Configuration addleak_dac:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| dac_l_extra | at most 4.8 fF | 4.359 fF | 4.485 fF | slow | met | extracted |

Configuration addleak_reset_switch:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| reset_switch_leakage | at least -2, at most 2 pA | 0.1593 pA | 1.104 pA | fast | met | extracted |

Configuration addleak_sense_diode:

| Row | Limit | Typical | Worst | Where | Status | Source |
|---|---|---|---|---|---|---|
| sense_diode_capacitance | at least 2, at most 3.4 pF | 2.732 pF | 2.322 pF | fast | met | extracted |

<!-- results end -->

At 40 C the diode leaks about 20 pA, so the node droops about 15 uV a cycle,
and a 200-cycle run from reset often holds no pulse. The row estimate_L_cold
is a stretch row for that reason, and the supply row at 40 C judges the
node-corrected density, which resolves the droop without a pulse. The
decimator's 4096-cycle window is what resolves the cold end.

The kit's crossed passive sections, res high with cap low and the reverse,
which signoff's corners do not hold, cannot be cancelled by any R-C network.
`make crossings` runs them at tt, with each block's shortest bench at the
crossings of the corners, and writes its report to doc/crossings.rst. Its
misses stand in signoff/pending.

`make code-window` compares the decimator's CODE over one whole range H
window at the fast corner and 125 C. On commit d1c32c7 (2026-12-22, reset
switch and sense diode extracted, the DAC, the comparator and the buffer's
earlier input stage from their schematics) CODE was 1244 at 1.62 V and at
1.98 V, a shift of 0 against a resolution of one code (0.08%).

The packet follows the clock's low phase. `make duty` (typical, drawn core
extracted, commit cb0c94c, 2026-12-22) gives +0.72% and -1.22% of packet at 49%
and 51% duty in range L and +0.40% and -0.43% in range H, where the fixed
RECHARGE pattern lets the node drift by up to 5.8 mV away from 50% duty and
so understates the move. The clock must therefore hold 50 +/- 0.5% duty and
500 kHz +/- 1%.

## 4 Pins

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VRI | input | bench reference, 1.50 V, feeds the ladder and the bank's and DAC's switch drivers |
| CLK | input | 500 kHz +/- 1%, 50 +/- 0.5% duty; its low phase times the packet |
| RST_N | input | active-low reset; turns the reset switch on and clears the logic |
| RANGE | input | 0 selects range L, 1 selects range H; applied at a window boundary, after which the new range's first window opens at its first pulse after a cycle without one |
| DOUT | output | RECHARGE, the loop's bitstream |
| CODE[11:0] | output | pulse count of the last window (4096 cycles in L, 2048 in H) |
| VALID | output | CODE belongs to a whole window of the selected range |

## 5 Use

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
| `make logic` | Icarus reset test, Verilator testbench, then the OpenROAD flow |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners (doc/flow.rst), about 90 s |
| `make model` | not built yet; it says so and fails |

## 6 Tools

The project needs ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus
Verilog, OpenROAD-flow-scripts at $FLOW_HOME with Yosys and OpenROAD, Python 3
with pytest, the klayout Python module for the pictures
($PYTHON_EXE), the sky130A PDK under $PDK_ROOT, and
`signoff`, the sign-off command of this machine. CI (`.ci/run`) builds
everything from source, runs `make test`, prints signoff/pending and runs
`signoff run` on each configuration in signoff/. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 7 Run time

`.ci/run` on a clean clone of commit 84fea53 with an empty HOME took 2043 s
on eight cores, of which the models configuration's rows took 1952 s, with
one make sim run beside it for its first four minutes. Commits 93b43a0 and
c165e83, with the same circuits, took 1918 s and 1931 s alone, and their
figures of that configuration are the same but for two more checks in the
Verilator bench of 84fea53. That is over the 30-minute aim, and the excess
stands in signoff/pending. With the drawn core extracted a 200-cycle loop
run takes about 220 s on one thread (175 s with every block a schematic),
12 s of which load the PDK's models, and the run holds 59 of them (41 in
the loop bench, 32 of those mismatch samples, and 18 in the supply bench).
The planned budget of 60 s for a loop run is missed. Gear integration at a
20 ns maximum step was kept because a 100 ns step moved the first cut's
range L count from 69 to 66 pulses, while 5 ns and 10 ns steps gave 69 and
70. Well over an hour is expected on two cores.

## 8 Open items

Every row that is not met, and every part of the specification that is not
built yet, stands in signoff/pending with its figure or reason: the
real-number model and its rows, the model's
planted fault, V_REF's move before the decision (one attempt of three made),
the misses that make crossings lists and the CI time. The attempts on the
estimate over the corners, with the packet split by term, are in
doc/corner_attempts.rst. The design review and the tests that cover each
finding are in doc/design_review.rst, and each design failure met so far has
a short note under doc/failures/.
