# Addleak leakage-based thermal sensor, SKY130

Addleak is a thermal sensor IP for hot-spot monitoring on SKY130 (sky130A).
A reverse-biased N+ to P-well diode leaks a current that rises about tenfold
every 30 C and discharges the diode's own junction capacitance. That node is
the integrator of a first-order delta-sigma loop, and a 12-bit code counts
the loop's recharge pulses over a fixed window. Two ranges cover 40 to 85 C
and 80 to 125 C.

Every figure below names the run that made it and whether it comes from the
real-number model (model), from schematics (schematic) or from the drawn
core's extracted netlists (extracted). The drawn core is the sense diode,
the reset switch, the DAC and the comparator. The other analog blocks are
simulated from their schematics with junction areas and estimated wire
loads.

## 1 Principle

The node is reset to V_REF and then droops at I_D / C_INT. A buffer copies
it to a clocked comparator, which compares it with V_REF on every rising
edge of CLK. When the node has fallen below V_REF, the sampler sets
RECHARGE, and a charge-sharing DAC of MIM units dumps a packet Q into the
node in the same cycle. The pulse density is then I_D / (Q f_CLK), and a
window of N_W cycles that holds N pulses gives the estimate

    I_EST = N Q_NOM f_CLK / N_W

The packet is timed, not just precharged. While CLK is low, the selected
DAC group charges together with a bank of 316 units of the DAC's own
geometry through R_BANK (res_high_po), from the reset level toward V_PRE,
so that

    Q = C_DAC C_INT / (C_DAC + C_INT) (V_PRE - V_REF) (1 - exp(-T / (R_BANK C)))

with T the clock's low phase. The kit's passive corners move R and C
together, so the shorter or longer charge largely cancels the packet's move
with C_DAC. The bank and the group are reset on every cycle, so no packet
depends on the cycles before it. They are reset into V_RST, a level of its
own at V_REF's ladder ratio, so that no reset charge reaches V_REF, which is
the comparator's threshold and holds the reset switch's source and n-well. The loop settles at its own
threshold, and every window opens at the first RECHARGE that follows a cycle
without one, so the threshold's offset acts only through the swing.

The principle of a diode discharging its own capacitance inside a
delta-sigma loop follows *Integrated Temperature Sensors in Deep Sub-Micron
CMOS Technologies* (G. R. Chowdhury, 2014), Chapter 6.

## 2 Block diagram

The signal path is shown below. Every analog block is an xschem leaf cell
under cells/, the analog top is SPICE (spice/addleak_analog.spice), and the
logic is SystemVerilog under rtl/.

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

The blocks are listed in the table below.

| Block | View | Content |
|---|---|---|
| addleak_sense_diode | xschem, drawn | diode_pw2nd_05v5, 50 um by 50 um, P+ guard ring |
| addleak_reset_switch | xschem, drawn | pfet_01v8_lvt, source and n-well on V_REF |
| addleak_dac | xschem, drawn | 1 unit (range L) and 15 more (range H) of 1.65 um MIM, 4 by 4 in a ring of dummies |
| addleak_comparator | xschem, drawn | StrongARM with a common-centroid input quad and an SR latch |
| addleak_bank | xschem | 316 MIM units of the DAC's geometry, R_BANK of res_high_po 0.35 um by 360 um |
| addleak_ladder | xschem | three res_high_po strings from VRI: V_RST at 11/30 of 30 units of 3.27 kOhm, V_REF at 11/30 of 60 of the same units, V_PRE at 29/30 of 30 units of 12 kOhm; an NMOS tie joins V_REF to V_RST while RST_N is low |
| addleak_buffer | xschem | two-stage Miller amplifier in unity gain, pfet_01v8_lvt input pair |
| addleak_bias | xschem | constant-gm reference with a start-up that turns off |
| addleak_phase_gen | xschem | CLK_S, the share, the resets and CHG_B (CLK low through a matched pair, held off while RST_N is low) |
| addleak_sampler, addleak_decimator | SystemVerilog | RECHARGE flip-flop; windowed pulse counter with range control |

## 3 Pins

The IP's pins are listed below. The packet follows the clock's low phase,
so the clock's duty and frequency are requirements on the user.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VRI | input | reference, 1.50 V; feeds the ladder and the bank's and DAC's switch drivers |
| CLK | input | 500 kHz +/- 1%, 50 +/- 0.5% duty |
| RST_N | input | active low; closes the reset switch and the tie, holds the timed charge off and clears the logic |
| RANGE | input | 0 selects range L, 1 selects range H; applied at a window boundary |
| DOUT | output | RECHARGE, the loop's bitstream |
| CODE[11:0] | output | pulses in the last window (4096 cycles in range L, 2048 in range H), saturating at 4095 |
| VALID | output | CODE belongs to a whole window of the selected range |

`make duty` (typical, drawn core extracted, commit fdfce5b) moved the
packet by +0.94% and -1.13% at 49% and 51% duty in range L and by +0.42%
and -0.45% in range H. One point of duty is 2% of the low phase, so the
packet follows the low phase with a sensitivity of about 0.5. The duty
limit above keeps the packet within about 0.5%, and so does the frequency
limit, because a 1% error of the frequency is a 1% error of the low phase.

## 4 Operating conditions

The conditions below are those of the sign-off corners.

| Quantity | Value |
|---|---|
| Supply VDD | 1.62 V (slow), 1.80 V (typical), 1.98 V (fast) |
| Temperature | 40 to 125 C; range L 40 to 85 C, range H 80 to 125 C |
| Process corners | tt; ss with res and cap high; ff with res and cap low |
| VRI | 1.50 V through 100 Ohm |
| V_PRE, V_REF, V_RST | 1.45 V, 0.55 V and 0.55 V |
| f_CLK | 500 kHz |
| Q_NOM | 7.497 fC (range L), 77.54 fC (range H), extracted |

Q_NOM is the mean charge into the node per pulse in the dac bench at typical
(range L at 85 C, range H at 125 C) with the drawn cells extracted. It is a
design constant and is never refit for a corner or a sample.

## 5 Results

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

## 6 Code transfer

<!-- transfer: generated by scripts/transfer_table.py from make transfer; do not edit by hand -->

Every figure of this section comes from the real-number model, fitted at each corner from that corner's block benches (drawn core extracted, other blocks schematic), with the sampler and the decimator as RTL. V_REF and V_PRE are the ladder bench's taps at each temperature. The comparator's node-referred threshold is simulated at both ends of each range (40 and 85 C, 80 and 125 C) and interpolated linearly in temperature between them. Each code is the first whole window after reset (4096 cycles in range L, 2048 in range H), and the ideal code is the node's leakage over the window divided by Q_NOM f_CLK. The run is `make transfer` at commit 62eaad0 on 2026-12-22.

Range L gives the codes below, beside the ideal code at typical.

| Temp (C) | Leakage (nA) | Ideal | Typical | Slow | Fast |
|---|---|---|---|---|---|
| 40 | 0.02444 | 26.7 | 27 | 28 | 27 |
| 45 | 0.03747 | 40.9 | 41 | 43 | 40 |
| 50 | 0.05819 | 63.6 | 63 | 67 | 63 |
| 55 | 0.0907 | 99.1 | 98 | 104 | 97 |
| 60 | 0.141 | 154.1 | 153 | 161 | 151 |
| 65 | 0.2181 | 238.3 | 236 | 250 | 234 |
| 70 | 0.3345 | 365.5 | 363 | 383 | 359 |
| 75 | 0.5086 | 555.7 | 552 | 584 | 546 |
| 80 | 0.7661 | 837.1 | 832 | 880 | 824 |
| 85 | 1.143 | 1249.3 | 1243 | 1315 | 1230 |

Range H gives the codes below, beside the ideal code at typical.

| Temp (C) | Leakage (nA) | Ideal | Typical | Slow | Fast |
|---|---|---|---|---|---|
| 80 | 0.7661 | 40.5 | 40 | 41 | 42 |
| 85 | 1.143 | 60.4 | 60 | 60 | 62 |
| 90 | 1.691 | 89.3 | 89 | 89 | 91 |
| 95 | 2.477 | 130.8 | 130 | 130 | 134 |
| 100 | 3.598 | 190.1 | 188 | 190 | 194 |
| 105 | 5.182 | 273.7 | 271 | 273 | 279 |
| 110 | 7.402 | 391.0 | 387 | 389 | 398 |
| 115 | 10.49 | 554.2 | 547 | 551 | 563 |
| 120 | 14.76 | 779.6 | 768 | 773 | 788 |
| 125 | 20.61 | 1088.8 | 1069 | 1076 | 1097 |

A straight line fitted to CODE against the node's leakage gives the linearity below. Gain is the line's slope against the ideal one, INL the largest departure of a code from the line, and the worst error the largest departure of a code from its ideal code.

| Range | Corner | Gain (%) | Offset (codes) | INL (codes) | Worst error (%) |
|---|---|---|---|---|---|
| L | typical | -0.53 | -0.3 | 0.7 | +1.12 |
| L | slow | +5.24 | -0.6 | 1.1 | +5.36 |
| L | fast | -1.56 | -0.3 | 1.0 | -2.30 |
| H | typical | -1.80 | +1.5 | 1.8 | -1.82 |
| H | slow | -1.14 | +1.4 | 1.9 | +1.31 |
| H | fast | +0.74 | +2.3 | 2.4 | +3.78 |

<!-- transfer end -->

The code against temperature is plotted in doc/plots/code_transfer.png.

## 7 Power

The analog part's draw by block was measured by `make power` (typical,
range H, 125 C, on the dac bench's RECHARGE pattern, drawn core extracted,
commit fdfce5b), and the logic's by the OpenROAD flow (`make flow` at
commit d6f498e, typical Liberty, CLK at 500 kHz). The table below gives
both and their sum.

<!-- power: typed from the runs named in the sentence above -->

| Block | Supply | Power | Source |
|---|---|---|---|
| Bias and buffer | VDD | 29.5 uW | make power |
| Ladder strings and bank | VRI | 39.3 uW | make power |
| Phase generator | VDD | 6.72 uW | make power |
| Comparator | VDD | 0.24 uW | make power |
| Switch drivers of the bank and DAC | VRI | 0.15 uW | make power |
| Reset switch, bank and DAC wells | VDD | under 0.01 uW | make power |
| Analog total | | 76.0 uW | make power |
| Logic | VDD | 2.26 uW | make flow |
| Total | | 78.2 uW | both |

The loop bench's own figure at the same corner is power_H in Section 5,
which counts VDD and VRI at their pins. The logic runs in d_cosim and draws
nothing from VDD in ngspice, so its figure comes from the flow. The three
ladder strings draw 27.2 uA from VRI (15.6 uA for V_RST, 7.7 uA for V_REF
and 3.9 uA for V_PRE).

## 8 Area

The drawn cells' areas come from signoff's runs of their own
configurations in .ci/run on a clean clone of commit 41b65c1, and the
logic's from the flow (doc/flow.rst). The blocks that are not drawn have no
area yet.

| Block | Area | Note |
|---|---|---|
| addleak_sense_diode | 2643 um2 | extracted |
| addleak_reset_switch | 43 um2 | extracted, no well filter |
| addleak_dac | 735 um2 | extracted |
| addleak_comparator | 1765 um2 | extracted |
| Logic, standard cells | 2908 um2 | 308 cells of sky130_fd_sc_hd, 80 um by 80 um die |

## 9 Figures

The plots below are generated by scripts/plots.py (`make plots`, and
`make transfer` for the code transfer). doc/plots/README.rst names the run
behind each one.

| Figure | Content | Source |
|---|---|---|
| doc/plots/node_dout_L.png | node less V_REF and DOUT over a few cycles, range L, 85 C | extracted |
| doc/plots/node_dout_H.png | the same in range H, 125 C | extracted |
| doc/plots/estimate_error.png | estimate error at each corner, both ranges | extracted |
| doc/plots/psrr.png | buffer PSRR from VDD against frequency | extracted comparator, buffer schematic |
| doc/plots/code_transfer.png | CODE against temperature per range and corner | model |
| doc/addleak_sense_diode.png, doc/addleak_reset_switch.png, doc/addleak_dac.png, doc/addleak_comparator.png | drawn cells | layout |

## 10 Known limits

The kit's crossed passive sections, res high with cap low and the reverse,
cannot be cancelled by any R-C network. `make crossings` (doc/crossings.rst,
commit fdfce5b) reads +13.98% and -11.58% in range H there against the 10%
limit, and +6.23% and -8.95% in range L. The same run finds CLK_S 145.0 ns
after CLK at fast, 125 C and 1.62 V, 120.2 ns after it at ss with res and
cap low and 263.0 ns after it at ff with res and cap high, against 150 to
200 ns. The sampler and the share kept their order in every case. A
two-point trim would remove the crossed sections' error.

The restore bench judges the node against a quiet copy of the settled V_REF
level. At 125 C the diode's own 20.5 nA flows through the reset switch, the
tie and the ladder taps while reset is held, so the node leaves reset 0.31
to 0.42 mV below that level (sign-off run of 41b65c1), against the 0.1 mV
of restore_cycles. The loop does not depend on it, because its window opens
at the first pulse after a cycle without one.

At 40 C the diode leaks about 20 pA, so a 200-cycle run from reset often
holds no pulse and the estimate at 40 C is not judged on transistors. The
decimator's 4096-cycle window resolves the cold end (Section 6).

Each of these stands in signoff/pending with its figure.
