Scratch decks disagreeing with signoff
======================================

A scratch deck of the bias at ss, 1.62 V and 40 C gave 0.873 uA, while
`signoff sim` of the same netlist and models gave 0.787 uA.

signoff runs ngspice with a .spiceinit that sets ngbehavior=hsa. In that mode a
multi-finger device evaluates differently. MN2 (four fingers of 2 um) needs
about 7 mV more gate voltage at 1 uA than in the default mode, while a
single-finger device agrees within 0.1 mV, and the constant-gm current moves
by about 10%.

Every scratch deck now runs beside a copy of that .spiceinit, and only figures
from `signoff sim` are reported.
