First-stage headroom at the slow corner
=======================================

With a pfet_01v8 mirror load (2 um by 2 um, 1 uA), the first-stage output sat
at 0.48 V at ss, 1.62 V and 40 C, and the tail at 0.21 V. That left 0.27 V
across the input pair, close to the edge of saturation, with no room for a
lower supply or for the node moving above 0.70 V.

The cause is the threshold of the standard PMOS at ss and 40 C, which took
1.14 V of source-gate voltage from a 1.62 V supply.

The mirror load and the second-stage device were moved to pfet_01v8_lvt. The
first-stage output now sits at 0.85 V at the same corner, and the second stage
still matches the mirror's current density.
