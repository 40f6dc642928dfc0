Reset value taken as a cycle without a pulse
============================================

The Verilator testbench failed its stuck-high case in range L, where COMP is
held high from reset. The window opened on the first pulse after reset
instead of after 64 pulses in a row. The first CLK edge after reset reads the
sampler's reset value, which is 0, and the decimator took it as a cycle
without a pulse. A node that starts below the loop's threshold would then
open the window straight away, which is the start error that the window rule
exists to remove. A flag set on the first edge after reset now keeps that
edge from counting as a gap.
