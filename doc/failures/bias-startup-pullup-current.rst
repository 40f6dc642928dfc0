Start-up pull-up drawing half a microampere
===========================================

The first start-up circuit pulled its sense node up through three 0.42 um by
8 um PMOS devices with their gates on VSS. Once the core ran, that stack still
drew 0.45 uA at typical and 0.70 uA at fast, about 15% of the bias cell's
current budget.

With the gates on VSS the stack keeps the full supply as gate drive whatever
the core does.

The gates of the stack now sit on NB. While the core is off, NB is at 0 V and
the stack pulls up at full strength. Once the core runs, the gate drive falls by
about 0.65 V and the stack draws 6 nA at slow, 55 nA at typical and 0.17 uA at
fast and 125 C.
