# Divider: no DC operating point

The first bench stopped with "Transient op failed, timestep too small" before the transient began.

The two divide-by-2 stages and the five-stage loop are rings with an odd number of inversions, so they have no stable DC state and the operating-point search does not converge.

The bench now starts with uic from .ic values that put the divider in a state of the N = 8 cycle with clk low. The loop deck must start the divider the same way.
