OpenROAD crash on the fanout violation count
============================================

A first timing session called sta::max_fanout_violation_count beside the
slew and capacitance counts. OpenROAD stopped with signal 11 in
sta::CheckFanouts::check and exit code 139, with no figure printed. The SDC
sets no fanout limit, and the sky130_fd_sc_hd Liberty files give none.

Fix: flow/run.sh counts only slew and capacitance violations, each of which
has a limit in the Liberty files.
