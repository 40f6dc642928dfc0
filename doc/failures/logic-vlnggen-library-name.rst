vlnggen library named .so
=========================

`ngspice vlnggen` finished without an error but left no addleak_logic.so.
The script names the library after the first source whose name ends in .v,
and with only .sv sources it wrote a hidden file named .so. The build rule
now runs vlnggen in an empty folder of its own, checks that .so exists and
renames it to build/logic/addleak_logic.so.
