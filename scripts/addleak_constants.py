# ==============================================================================
# addleak_constants.py   Design constants of the loop estimate
# ==============================================================================

# Q_NOM is the mean charge drawn from V_PRE per pulse in the dac bench at the
# typical corner (range L at 85 C, range H at 125 C), schematic netlists.
# It is a design constant and is never refit for a corner or a sample.
# The share opens 170 to 340 ns and closes 330 to 650 ns after CLK rises over
# the corners, so the node is sampled at 50 ns and at 950 ns.
Q_NOM_FC = {
    0: 6.468,     # range L
    1: 83.27,     # range H
}

F_CLK_HZ     = 500e3
PERIOD_S     = 2e-6
CYCLE0_S     = 6e-6      # first CLK rise after RST_N is released
CYCLES       = 200       # cycles counted after release
SAMPLE_S     = 0.95e-6   # DOUT and the node after the share, from each CLK rise
BEFORE_S     = 0.05e-6   # the node before the share opens
