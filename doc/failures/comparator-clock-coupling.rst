Comparator offset from uneven clock coupling
============================================

The first drawn comparator read an input offset of -1.2 mV at typical in
its own bench, extracted, against 3 uV for the schematic.

Cause: CLK ran beside the OP track only, so it coupled more into one side
of the latch, and the DP bus passed 0.43 um from the XN gate bars, which
coupled the two halves of the input pair unevenly.

Fix: the CLK track runs between the OP and ON tracks, its metal 3 spine is
mirrored about the cell's axis, and the DN bus was extended to the same
length as DP. The extracted offset is now -30 uV at typical, +35 uV at slow
and -161 uV at fast (comparator_alone bench, its clock through 200 Ohm), and CLK still couples 0.24 fF into XP against 0.11 fF
into XN. Row comparator_resolves of the comparator's own configuration
decides 1 mV either side of the found offset within 100 ns at every corner.
