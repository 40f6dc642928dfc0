Stuck-high run restarted in range H
===================================

The directed stuck-high case of the Verilator testbench failed in range H
alone, with the window opening one cycle later than the case expected. The
register range_q resets to range L, so with RANGE high the registered pin
differs from it at the second edge after reset. A range change with no
window open is applied at once and restarts the run of pulses. The logic was
right and the case was wrong. The case now expects one more pulse before the
window in range H.
