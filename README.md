# Addleak

Addleak is a leakage-based thermal sensor IP for hot-spot monitoring in a
multi-core processor, built on SKY130 (sky130A). A reverse-biased N+ to
P-well diode (sky130_fd_pr__diode_pw2nd_05v5, 50 um by 50 um) leaks a current
that discharges its own junction capacitance. That node is the integrator of
a first-order delta-sigma loop. A clocked comparator compares the buffered
node with V_REF, and each decision to recharge dumps one packet of a
charge-sharing MIM DAC into the node. The pulse density of DOUT is then
I_D / (Q f_CLK), and the loop's estimate of the diode current over a window
of N_W cycles that holds N pulses is

    I_EST = N * Q_NOM * f_CLK / N_W

The principle of a diode that discharges its own capacitance inside a
delta-sigma loop follows *Integrated Temperature Sensors in Deep Sub-Micron
CMOS Technologies* (G. R. Chowdhury, 2014), Chapter 6. The RANGE pin selects
range L (40 to 85 C, one DAC unit) or range H (80 to 125 C, sixteen units).

## 1 Block diagram

The signal path is shown below. Every analog block is an xschem leaf cell
under cells/, the analog top is hand-written SPICE (spice/addleak_analog.spice),
and the logic is SystemVerilog under rtl/, run in ngspice through d_cosim and
Verilator.

    VRI --[ladder]--+-- V_PRE --[precharge]--[DAC 1 or 16 units]--[share]--+
                    |                                                      |
                    +-- V_REF --[PMOS reset]-------------------------- NODE (diode K)
                    |                                                      |
                    |                      [two-stage Miller buffer] <-----+
                    |                                 | V_BUF
                    +------------------------->[StrongARM + NOR latch]--> COMP
    CLK --[phase_gen]--> CLK_S, PRE_B, SH_L, SH_H, RST_B |
                                                 [sampler DFF] --> RECHARGE = DOUT
                                                 [decimator]  --> CODE[11:0], VALID

The DAC's switch drivers run from VRI, so that no gate swing on the node's
switches follows VDD.

## 2 Results

The table below gives every locked row, from the whole sign-off run
`signoff run signoff/addleak.toml` made on 2026-12-21 on eight cores (run 3
below; runs 1 and 2 came before the fixes in doc/failures/). Every figure is from the schematic netlists
with estimated wire loads; no block is drawn yet, so no figure is extracted,
and the real-number model is not built yet, so no figure is from a model.
Each cell gives the worst value over the corners named.

| Row | Limit | Typical | Worst over corners | Source |
|---|---|---|---|---|
| estimate_L_typical, range L at 85 C | within 5% | +0.77% | | schematic, run 3 |
| estimate_H_typical, range H at 125 C | within 5% | +0.59% | | schematic, run 3 |
| estimate_L, every corner | within 10% | +0.77% | -13.6% slow, +18.6% fast (unmet) | schematic, run 3 |
| estimate_H, every corner | within 10% | +0.59% | -17.5% slow, +22.4% fast (unmet) | schematic, run 3 |
| supply_shift_L, 1.62 to 1.98 V | within 2% | +0.40% | +0.58% fast | schematic, run 3 |
| supply_shift_H, 1.62 to 1.98 V | within 2% | +0.42% | +1.36% fast | schematic, run 3 |
| buffer_psrr_dc | at least 50 dB | 88.8 dB | 84.2 dB fast | schematic, run 3 |
| buffer_psrr_100k | at least 20 dB | 35.6 dB | 33.6 dB slow | schematic, run 3 |
| buffer_phase_margin, comparator and wire load | at least 55 deg | 70.5 deg | 67.2 deg fast | schematic, run 3 |
| bias_startup, within 1% after the ramp | at most 20 us | 0.24 us | 0.34 us slow | schematic, run 3 |
| mismatch_L, sigma of 16 samples | at most 4% | 0.99% | | schematic, run 3 |
| mismatch_H, sigma of 16 samples | at most 4% | 0.86% | | schematic, run 3 |
| power_H, bench reference excluded | at most 110 uW | 38.6 uW | | schematic, run 3 |
| model_count_L and model_count_H | within 3% | not built | | |
| logic_bench_failures, logic_bench_checks | 0, at least 1 | 0 of 7293502 | | Verilator, run 3 |
| logic_reset_unknowns | 0 | 0 | | Icarus, run 3 |
| flow rows (routing, slack, derate) | | not built | | |
| resolution_1ms (stretch), estimate from .noise | none | 4.7 mK | 27.8 mK slow (40 C) | schematic, run 3 |
| estimate_L_tight and estimate_H_tight (stretch) | within 5% | +0.77%, +0.59% | +18.6%, +22.4% fast | schematic, run 3 |
| estimate_L_cold, range L at 40 C (stretch) | within 10% | +43.5% | +81.9% fast | schematic, run 3 |

At 40 C the diode leaks about 20 pA and range L gives one or two pulses in
200 cycles, so estimate_L_cold only shows that the loop runs at the cold end;
the 4096-cycle window of the decimator is what resolves it.

The project's own rows, from the design review, are listed in the next table.

| Row | Limit | Worst over corners | Source |
|---|---|---|---|
| dac_swing_L and dac_swing_H, V_PRE against V_REF | at least 0.5 V | 0.749 V | schematic, run 3 |
| phases_stale_share, charge after a 0 decision | at most 0.5% of a packet | 0.075% fast | schematic, run 3 |
| phases_clk_s_delay | 150 to 200 ns | 173 ns typical, 136 ns fast, 217 ns slow (unmet) | schematic, phases bench |
| restore_cycles, from 0 V to within 0.1 mV | at most 5 cycles | 0.68 slow, 125 C | schematic, run 3 |
| restore_leakage, node 30 mV below V_REF | at most 2 pA | 0.48 pA slow, 125 C | schematic, run 3 |
| comparator_supply_shift, node-referred | within 1 mV | +0.095 mV fast | schematic, run 3 |
| comparator_decision, 10 uV overdrive | at most 100 ns | 5.2 ns slow | schematic, run 3 |
| decimator_agreement_L and _H | 0 pulses | 0 | schematic, run 3 |
| cosim_pins, CODE and VALID on the SPICE pins | 0 mismatches | 0 | d_cosim, run 3 |

Q_NOM is 6.468 fC in range L and 83.27 fC in range H. It is the mean
charge drawn from V_PRE per pulse in the dac bench at the typical corner
(range L at 85 C, range H at 125 C), from the schematic netlists, and it is
never refit for a corner or a sample. The estimates at slow and fast miss
because the kit moves every MIM packet with its cap high and cap low
corners while Q_NOM stays fixed; the compensation that the corner work must
try is described in doc/design_review.rst (finding R1).

## 3 Pins

The IP's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VRI | input | bench reference, 1.50 V, feeds the ladder and the DAC switch drivers |
| CLK | input | 500 kHz clock, 50% duty |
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

A 200-cycle loop run takes 92 s (range L) and 103 s (range H) on one
thread at the typical corner when it runs alone, 12 s of which load the
PDK's models. Within the whole sign-off run, eight at a time on eight cores,
the loop runs took 110 to 170 s over the three corners and the mismatch
samples, and a supply run (two loops) 250 to 278 s. The planned budget was
60 s, so it is missed. Gear integration at a 20 ns maximum step was kept
because a 100 ns step moved the range L count from 69 to 66 pulses, while
5 ns and 10 ns steps gave 69 and 70. The whole `signoff run` took 16.7
minutes on eight cores (128 CPU-minutes), and `.ci/run` on a clean clone
with an empty HOME took 968 s on eight cores, so about an hour is expected
on two cores.

## 7 Open items

Every row that is not met, and every part of the specification that is not
built yet, stands in signoff/pending with its figure or reason. The design
review of the plan and the tests that cover it are in doc/design_review.rst,
and each design failure met so far has a short note under doc/failures/.
