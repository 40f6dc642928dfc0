Comment read as a Verilator pragma
==================================

Verilator stopped with BADVLTPRAGMA on a line comment in addleak_logic.sv.
A comment whose first word is "Verilator" is parsed as a tool directive. The
comment was reworded so that it no longer starts with that word.
