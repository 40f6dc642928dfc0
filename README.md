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
| DAC | 1 unit (range L) or 16 units (range H) of the same geometry |
| Q_NOM | 6.052 fC (range L), 71.66 fC (range H) |
| f_CLK | 500 kHz |

The DAC's and the bank's switch drivers run from VRI, so that no gate swing
on the packet's switches follows VDD.

Q_NOM is the mean charge into the node per pulse, through the DAC's own node
pin, in the dac bench at the typical corner (range L at 85 C, range H at
125 C), from the schematic netlists. It is never refit for a corner or a
sample.

## 2 Results

The table below gives every locked row, from the whole sign-off run that
`.ci/run` made on a clean clone of commit d27ca95 on 2026-12-21 (eight cores,
1788 s while make crossings and make duty shared the cores). Every figure is from the schematic netlists with estimated wire
loads. No block is drawn yet, so no figure is extracted, and the real-number
model is not built yet, so no figure is from a model. Each cell gives the
worst value over the corners named.

| Row | Limit | Typical | Worst over corners | Source |
|---|---|---|---|---|
| estimate_L_typical, range L at 85 C | within 5% | +0.39% | | schematic |
| estimate_H_typical, range H at 125 C | within 5% | +0.88% | | schematic |
| estimate_L, every corner | within 10% | +0.39% | +1.64% slow, +5.35% fast | schematic |
| estimate_H, every corner | within 10% | +0.88% | -0.64% slow, +6.23% fast | schematic |
| supply_shift_L, 1.62 to 1.98 V | within 2% | +0.16% | +0.18% slow | schematic |
| supply_shift_H, 1.62 to 1.98 V | within 2% | +0.14% | +0.18% slow | schematic |
| buffer_psrr_dc | at least 50 dB | 86.7 dB | 83.3 dB fast | schematic |
| buffer_psrr_100k | at least 20 dB | 35.0 dB | 32.8 dB slow | schematic |
| buffer_phase_margin, comparator and wire load | at least 55 deg | 69.0 deg | 65.8 deg fast | schematic |
| bias_startup, within 1% after the ramp | at most 20 us | 0.24 us | 0.34 us slow | schematic |
| mismatch_L, sigma of 16 samples | at most 4% | 0.70% | | schematic |
| mismatch_H, sigma of 16 samples | at most 4% | 0.75% | | schematic |
| power_H, bench reference excluded | at most 110 uW | 38.9 uW | | schematic |
| model_count_L and model_count_H | within 3% | not built | | |
| logic_bench_failures, logic_bench_checks | 0, at least 1 | 0 of 7293502 | | Verilator |
| logic_reset_unknowns | 0 | 0 | | Icarus |
| flow rows (routing, slack, derate) | | not built | | |
| resolution_1ms (stretch), estimate from .noise | none | 4.8 mK | 27.8 mK slow (40 C) | schematic |
| estimate_L_tight and estimate_H_tight (stretch) | within 5% | +0.39%, +0.88% | +5.35%, +6.23% fast | schematic |
| estimate_L_cold, range L at 40 C (stretch) | within 10% | no window | no window at slow, one pulse in 6 cycles at fast | schematic |

At 40 C the diode leaks about 20 pA, so the node droops 15 uV a cycle. The
node leaves reset at the V_REF level of the CLK fall, about 1 mV above the
level that the comparator sees at the next decision while the bank charges
from the ladder, so no window opens within 200 cycles at typical and slow.
The 4096-cycle window of the decimator is what resolves the cold end.

The project's own rows, from the design review, are listed in the next table.

| Row | Limit | Worst over corners | Source |
|---|---|---|---|
| dac_swing_L and dac_swing_H, lowest top plate as the precharge opens, less V_REF | at least 0.5 V | 0.537 V (L) and 0.529 V (H), slow | schematic |
| dac_node_drift_L and dac_node_drift_H, typical | within 5 mV | -1.0 mV and -3.8 mV | schematic |
| phases_stale_share, beyond the idle cycle's leakage | at most 0.5% of a packet | 0.0016% fast | schematic |
| phases_clk_s_delay | 150 to 200 ns | 174 ns typical, 137 ns fast, 218 ns slow (unmet) | schematic |
| phases_share_after_sample | at least 50 ns | 60 ns fast | schematic |
| phases_share_before_fall | at least 100 ns | 458 ns slow | schematic |
| phases_share_before_reset and phases_reset_before_charge | at least 10 ns | 11.4 ns and 15.8 ns, fast | schematic |
| phases_level_spread, bank and top plates at each charge start | at most 1 mV | 0.37 mV slow | schematic |
| phases_reset_residual | at most 1 mV | 0.03 mV slow | schematic |
| phases_vref_settle, V_REF's change in the last 100 ns of the reset | at most 1 mV | 0.96 mV slow | schematic |
| phases_vref_pattern, V_REF after a share against after none | within 100 uV | 0.5 uV slow | schematic |
| restore_cycles, from 0 V to within 0.1 mV at each CLK rise | at most 5 cycles | 1 cycle, every corner | schematic |
| restore_leakage, node 30 mV below V_REF | at most 2 pA | 1.01 pA at 125 C | schematic |
| comparator_supply_shift, node-referred | within 1 mV | +0.12 mV fast | schematic |
| comparator_decision, 10 uV overdrive | at most 100 ns | 9.2 ns slow | schematic |
| decimator_agreement_L and _H | 0 pulses | 0 | schematic |
| cosim_pins, CODE and VALID on the SPICE pins | 0 mismatches | 0 | d_cosim |

The bench reference draws 13.5 to 17.8 uA from VRI over the corners (loop
bench, vri_ua), bank included. Three planted faults are caught: a share
opened before CLK_S has sampled, a timed charge without its delay pair, and
a RANGE change applied inside a window.

The estimates at slow and fast stay inside 10% because the packet's move
with the MIM corner is cancelled by the timed charge. The kit's crossed
passive sections, res high with cap low and the reverse, which signoff's
corners do not hold, cannot be cancelled by any R-C network. `make crossings`
(schematic, 1.62 V, commit d27ca95, build/crossings) gives the figures below,
and they stand in signoff/pending.

| Section | Process | Range L at 85 C | Range H at 125 C |
|---|---|---|---|
| res high, cap low | slow | +8.1% | +14.3% |
| res high, cap low | fast | +13.4% | +18.7% |
| res low, cap high | slow | -12.4% | -15.6% |
| res low, cap high | fast | -10.6% | -12.1% |

The two-point trim of later work removes these terms.

The packet follows the clock's low phase. `make duty` (schematic, typical,
commit d27ca95) gives +0.94% and -0.90% of packet at 49% and 51% duty in
range L and +0.39% and -0.41% in range H, where the fixed RECHARGE pattern lets the
node drift by up to 9.7 mV and so understates the move. The clock must
therefore hold 50 +/- 0.5% duty and 500 kHz +/- 1%.

## 3 Pins

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VRI | input | bench reference, 1.50 V, feeds the ladder and the bank's and DAC's switch drivers |
| CLK | input | 500 kHz +/- 1%, 50 +/- 0.5% duty; its low phase times the packet |
| RST_N | input | active-low reset; turns the reset switch on and clears the logic |
| RANGE | input | 0 selects range L, 1 selects range H; applied at a window boundary |
| DOUT | output | RECHARGE, the loop's bitstream |
| CODE[11:0] | output | pulse count of the last window (4096 cycles in L, 2048 in H) |
| VALID | output | CODE belongs to a whole window of the selected range |

## 4 Use

Two commands do the set-up. The first runs the main job, the whole sensor
at one corner, and prints the pulse count, the estimate and the diode's own
leakage. The second runs the tests.

    make sim CORNER=ss TEMP=125 RANGE=H
    make test

CORNER is typical, slow or fast (tt, ss and ff are accepted too), TEMP is
40 to 125 (C) and RANGE is L or H; the defaults are typical, 125 and H. The
other targets are listed in the table below.

| Target | Action |
|---|---|
| `make all` | netlists the leaf cells and builds the d_cosim library of the logic |
| `make psr` | the buffer's PSRR and the supply sweep of the loop at typical |
| `make mc SEED=1` | the 16-sample mismatch set of the loop in each range, each sample's node-referred threshold beside its error |
| `make duty` | the DAC packet at 49, 50 and 51% clock duty in each range, outside CI |
| `make crossings` | the dac bench and the loop on the crossed passive sections, outside CI, about 25 minutes |
| `make logic` | Icarus reset test, Verilator testbench, then the OpenROAD flow (not built yet, so it fails) |
| `make core`, `make model` | not built yet; they say so and fail |

## 5 Tools

The project needs ngspice 45 with d_cosim, xschem, Verilator, Icarus
Verilog, Python 3 with pytest, the sky130A PDK under $PDK_ROOT, and
`signoff`, the sign-off command of this machine. CI (`.ci/run`) builds
everything from source, runs `make test`, prints signoff/pending and runs
`signoff run` on each configuration in signoff/. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 6 Run time

A 200-cycle loop run took 168 to 186 s within the whole sign-off run, eight
at a time on eight cores (commit 6929beb, before the buffer and comparator
joined the charge benches), and about 175 s alone at typical in range H, 12 s
of which load the PDK's models. The bank's charge and reset on every cycle
made it about 1.7 times slower than the first cut. The planned budget was
60 s, so it is missed. Gear integration at a 20 ns maximum step was kept
because a 100 ns step moved the first cut's range L count from 69 to 66
pulses, while 5 ns and 10 ns steps gave 69 and 70. `.ci/run` on a clean
clone with an empty HOME took 1275 s on eight cores with nothing beside it
(commit b5393e2), and 1788 s for commit d27ca95 while make crossings and
make duty ran on the same cores, so well over an hour is expected on two
cores.

## 7 Open items

Every row that is not met, and every part of the specification that is not
built yet, stands in signoff/pending with its figure or reason. The design
review of the plan and the tests that cover it are in doc/design_review.rst,
and each design failure met so far has a short note under doc/failures/.
