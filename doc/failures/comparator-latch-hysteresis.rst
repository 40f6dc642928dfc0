Comparator threshold followed the held decision
===============================================

With the NAND SR latch wired straight to the StrongARM outputs, the
node-referred threshold at typical and 1.80 V was +4.77 mV when the latch
started with COMP high and -4.86 mV when it started with COMP low. The loop
would have seen close to 10 mV of hysteresis, and the threshold moved by
1.1 mV between 1.62 V and 1.98 V.

The two NAND inputs hang on the latch outputs OP and ON. Their gate
capacitance, Miller part included, depends on which NAND output is high, so
the held state loaded one side of the StrongARM more than the other during
evaluation.

The outputs now drive two equal inverters, which are both low during reset,
and the inverters drive a NOR latch. In the same scratch run the threshold
was -0.095 mV for either starting state, and the comparator testbench now
gives a shift from 1.62 V to 1.98 V below 0.1 mV at every corner.
