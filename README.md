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
the same bench (signoff sim dac --schematic -D drawn=cells, commit 88de727).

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

The packet follows the clock's low phase. `make duty` (schematic, typical,
commit d27ca95, before the drawn core) gives +0.94% and -0.90% of packet at
49% and 51% duty in range L and +0.39% and -0.41% in range H, where the
fixed RECHARGE pattern of that commit let the node drift by up to 9.7 mV and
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
| `make logic` | Icarus reset test, Verilator testbench, then the OpenROAD flow (not built yet, so it fails) |
| `make model` | not built yet; it says so and fails |

## 6 Tools

The project needs ngspice 45 with d_cosim, xschem, Magic, Verilator, Icarus
Verilog, Python 3 with pytest, the klayout Python module for the pictures
($PYTHON_EXE), the sky130A PDK under $PDK_ROOT, and
`signoff`, the sign-off command of this machine. CI (`.ci/run`) builds
everything from source, runs `make test`, prints signoff/pending and runs
`signoff run` on each configuration in signoff/. The last line of a sign-off
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending.

## 7 Run time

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

## 8 Open items

Every row that is not met, and every part of the specification that is not
built yet, stands in signoff/pending with its figure or reason. The design
review of the plan and the tests that cover it are in doc/design_review.rst,
and each design failure met so far has a short note under doc/failures/.
