DAC top-plate wire larger than the schematic's estimate
=======================================================

The schematic carried 0.5 fF of wire on the range L top plate and 5 fF on
the range H one. Magic's extraction of the drawn DAC gives 4.2 fF on TOP_L
and 16.1 fF on TOP_H beyond the MIM units. With the extracted DAC the dac
bench read 8.0 fC per range L pulse against a Q_NOM of 6.05 fC, and 74.4 fC
against 71.7 fC in range H, on the old patterns.

Cause: the range L top plate leaves the array on metal 4 and runs about
12 um over its four switches (precharge pair, reset and share), and each
switch adds about 0.6 fF of its own contacts and straps. The range H plate
joins fifteen units with metal 4 straps over the VSS bottom plate.

Fix: the unit stays at the array edge beside its switches, and the
schematic's wire loads were set to the extracted figures less their coupling
to NODE, which the share switch shorts out (3.9 fF and 15.6 fF). Q_NOM was
taken again from the extracted DAC at typical (8.149 fC and 78.65 fC). The
schematic with these wire loads gives 8.140 fC and 78.95 fC in the same
bench, so one Q_NOM serves both within 0.4%. Of the range L group's
12.1 fF at the node, 5.6 fF is now wire and switch junction, which follows
no passive corner.
Row dac_l_extra of the DAC's own configuration holds the range L group's
extra capacitance, and the planted fault that moves the unit to the centre
of the array fails it.
