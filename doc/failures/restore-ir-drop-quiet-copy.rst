Restore at 125 C settles below the quiet V_REF level
====================================================

Judged against a quiet copy of the settled V_REF level, the restore bench
never saw the node within 0.1 mV at 125 C, at every corner. With the first,
light V_REF string the node settled about 0.54 mV below the operating V_REF
level at slow. With the final strings the sign-off run of .ci/run on a clean
clone of eab299d reads 0.42 mV at slow, 0.36 mV at typical and 0.31 mV at
fast, each at 125 C.

Cause: while reset is held the tie joins V_REF to V_RST, and the diode's own
leakage (20.5 nA at 125 C) flows through the reset switch, the tie and the
V_RST tap (22 kOhm) beside the V_REF tap (45 kOhm). Read against the V_REF net, as the bench did before, the
drop could not be seen, because V_REF follows the node through the tie.

The bench now prints one cycle more than its 19 reads (20) when the node
never stays within 0.1 mV, so restore_cycles fails there and the switch's
leakage is still read. restore_cycles at 125 C and
restore_cycles_low_supply stand in signoff/pending.

This is left open. A drop of 0.1 mV would need about 5 kOhm in the whole
path, and so a V_RST string of about 70 uA, about 100 uW from VRI against a
budget of 110 uW. The loop does not depend on it, because its window opens
at the first pulse after a cycle without one, whatever level the node leaves
reset at.
