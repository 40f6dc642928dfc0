# ==============================================================================
# addleak_constants.py   Design constants of the loop estimate
# ==============================================================================

# Q_NOM is the mean charge into the node per pulse, through the DAC's node
# pin, in the dac bench at the typical corner (range L at 85 C, range H at
# 125 C), with the DAC, comparator, reset switch and sense diode simulated
# from their extracted netlists (extracted). The schematic's wire loads equal
# the extracted ones, so the same figure serves a schematic run. It is a
# design constant and is never refit for a corner or a sample.
Q_NOM_FC = {
    0: 7.497,     # range L
    1: 77.54,     # range H
}

F_CLK_HZ     = 500e3
PERIOD_S     = 2e-6
CYCLE0_S     = 6e-6      # first CLK rise after RST_N is released
CYCLES       = 200       # cycles counted after release
SAMPLE_S     = 0.95e-6   # DOUT and the node after the share, from each CLK rise
BEFORE_S     = 0.05e-6   # the node before the share opens

# Kickback windows
EDGE_BEFORE_S   = 0.3e-6    # droop line from before the CLK rise
EDGE_AFTER_S    = 1.3e-6    # to 0.3 us after the CLK fall
DECIDE_BEFORE_S = 0.01e-6   # V_REF read just before the decision
SETTLE_SPAN_S   = 0.2e-6    # and 200 ns earlier

# The supply bench's corrected density runs from the first of these cycles
# to the last, clear of the release, whether or not a window opens
SUPPLY_FIRST_CYCLE = 10
SUPPLY_CYCLES      = 50
