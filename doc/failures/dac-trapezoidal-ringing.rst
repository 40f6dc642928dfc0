Range L packet lost to trapezoidal ringing
==========================================

With reltol at its default of 1e-3, the dac bench read 0.6 fC per range L
packet instead of about 6.6 fC, and the node sat 19 mV below V_REF. With
reltol 1e-4 it read 6.4 fC, and with a 5 ns step 4.9 fC. Logic nodes of the
phase generator alternated by a few mV from one time point to the next.

Cause: the trapezoidal rule rings on a stiff node after a sharp edge. The
DAC top plates float between the share and the precharge, so each error
stayed on them, and after the share opened the L top plate jumped from
0.70 V to 1.41 V with both of its switches off. The charge was also taken as
the integral of a sampled ammeter current, which misses a 1 ns spike that
falls between time points.

Fix: every simulation runs with method=gear (the [spice] options of the
configuration). The dac bench integrates the V_PRE current in the circuit
itself (a current-controlled source into 1 pF), so the simulator's own
truncation control covers the measured charge. The range L packet then
reads 6.64, 6.62 and 6.54 fC for a 20 ns step, a 5 ns step and reltol 1e-4.
