Layout script errors that Magic hides
=====================================

Two faults in the core's Magic script passed make layout without a message.
A Tcl error (a missing brace, a bad command) stopped the script, Magic still
exited 0, and the GDS of an earlier run was left in build/layout. A
procedure of the script named after a Magic command (snap, path) replaced
that command, so
the kit's device generators failed quietly and left empty device cells in
the GDS.

Fix: the script draws each cell inside a catch and prints any error with a
marker, make layout deletes the old GDS first, fails on that marker, on
Magic's DRC count and on any Tcl parse error in the log, and checks that
every drawn cell's GDS was written. No procedure of the script takes the
name of a Magic command.
